import pathlib

import numpy as np
import pytest

from measure.waves import WaveError, Waves, code_from_bits, ideal_code

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_columns_by_name():
    waves = Waves.read(CASES / "waves_good.txt")
    assert list(waves.columns) == ["time", "v(a)", "i(va)"]
    assert waves["V(A)"][1] == 1.0


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_short_row.txt", "waves_no_header.txt", "waves_backwards.txt", "missing.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(WaveError):
        Waves.read(CASES / name)


def test_unknown_column_fails():
    with pytest.raises(WaveError):
        Waves.read(CASES / "waves_good.txt")["v(b)"]


def test_crossings_interpolate_and_keep_the_edge():
    waves = Waves.read(CASES / "waves_good.txt")
    assert waves.crossings("v(a)", 0.25, "rise") == pytest.approx([0.25e-9])
    assert waves.crossings("v(a)", 0.25, "fall") == pytest.approx([2.75e-9])


def test_value_at_time_outside_the_run_fails():
    waves = Waves.read(CASES / "waves_good.txt")
    assert waves.at("v(a)", 0.5e-9) == pytest.approx(0.5)
    with pytest.raises(WaveError):
        waves.at("v(a)", 4e-9)


def test_mean_power_counts_delivered_power_positive():
    # 1 V at 1 uA for the first half of the window and 3 uA for the second, linear in between
    waves = Waves({"time": np.array([0, 1e-9, 2e-9, 3e-9]), "v(s)": np.ones(4), "i(vs)": np.array([-1e-6, -1e-6, -3e-6, -3e-6])})
    assert waves.mean_power({"v(s)": "i(vs)"}, 0, 1e-9) == pytest.approx(1e-6)
    assert waves.mean_power({"v(s)": "i(vs)"}, 0, 3e-9) == pytest.approx(2e-6)
    assert waves.mean_power({"v(s)": "i(vs)"}, 0.5e-9, 1.5e-9) == pytest.approx(1.25e-6)


def test_mean_power_adds_supplies():
    waves = Waves({"time": np.array([0, 1e-9]), "v(a)": np.full(2, 1.2), "i(va)": np.full(2, -2e-6),
                   "v(b)": np.full(2, 0.9), "i(vb)": np.full(2, -1e-6)})
    assert waves.mean_power({"v(a)": "i(va)", "v(b)": "i(vb)"}, 0, 1e-9) == pytest.approx(3.3e-6)


def test_mean_power_window_must_lie_in_the_run():
    waves = Waves({"time": np.array([0, 1e-9]), "v(a)": np.ones(2), "i(va)": np.ones(2)})
    with pytest.raises(WaveError):
        waves.mean_power({"v(a)": "i(va)"}, 0, 2e-9)
    with pytest.raises(WaveError):
        waves.mean_power({"v(a)": "i(va)"}, 1e-9, 1e-9)


@pytest.mark.parametrize("code", [0, 51, 384, 511, 512, 639, 972, 1023])
def test_ideal_code_at_code_centres(code):
    assert ideal_code(0.9 * (code - 511) / 512, 0.9) == code


def test_ideal_code_clips_beyond_full_scale():
    assert ideal_code(0.95, 0.9) == 1023
    assert ideal_code(-0.95, 0.9) == 0


def test_code_from_bits_is_msb_first():
    assert code_from_bits([1.2] + [0.0] * 9, 0.6) == 512
    assert code_from_bits([0.0] * 9 + [1.2], 0.6) == 1
    assert code_from_bits([1.2, 0.0, 1.2], 0.6) == 5
