import numpy as np
import pytest

from measure.convert import main as convert_main
from measure.restart import restart_figures
from measure.waves import WaveError, Waves

from synthetic import PERIOD, VDD, add_conversions

REFERENCE = 0.9


def restart_run(outputs=(1023, 0, 639), second_release_cycles=4, ready_again=54.0, ready_low=True):
    """Two over-range conversions, RST_N low in the third, a fresh calibration, one more conversion."""
    time = np.arange(0, 30e-6, 1e-9)
    first_release = 1e-6
    first_start = first_release + 55 * PERIOD
    fall = first_start + 32 * PERIOD + 6 * PERIOD
    again = fall + second_release_cycles * PERIOD
    last_start = again + (ready_again + 1) * PERIOD
    columns = {"time": time, "sup": np.full_like(time, VDD)}
    columns["rst_n"] = np.where((time >= first_release) & ((time < fall) | (time >= again)), VDD, 0.0)
    ready = ((time >= first_release + 54 * PERIOD) & (time < fall)) | (time >= again + ready_again * PERIOD)
    if not ready_low:
        ready |= (time >= fall) & (time < again + ready_again * PERIOD)
    columns["ready"] = np.where(ready, VDD, 0.0)
    inputs = [0.92, -0.92, REFERENCE * (639 - 511) / 512]
    starts = [first_start, first_start + 16 * PERIOD, last_start]
    add_conversions(columns, starts, inputs, outputs)
    return Waves(columns)


def test_figures_of_a_good_restart():
    figures = restart_figures(restart_run(), PERIOD, REFERENCE)
    assert figures["overrange_high_code"] == 1023
    assert figures["overrange_low_code"] == 0
    assert figures["ready_cleared"] == 1
    assert figures["recal_ready_cycles"] == pytest.approx(54.0, abs=0.02)
    assert figures["restart_code_error_lsb"] == 0


def test_over_range_codes_are_told_apart():
    figures = restart_figures(restart_run(outputs=(1020, 3, 641)), PERIOD, REFERENCE)
    assert figures["overrange_high_code"] == 1020
    assert figures["overrange_low_code"] == 3
    assert figures["restart_code_error_lsb"] == 2


def test_ready_left_high_through_the_reset_fails():
    with pytest.raises(WaveError):
        restart_figures(restart_run(ready_low=False), PERIOD, REFERENCE)


def test_a_run_without_the_second_release_fails():
    waves = restart_run()
    waves.columns["rst_n"] = np.where(waves.time >= 1e-6, VDD, 0.0)
    with pytest.raises(WaveError):
        restart_figures(waves, PERIOD, REFERENCE)


def test_the_command_fails_on_a_missing_table(tmp_path, capsys):
    assert convert_main([str(tmp_path / "none.txt"), "--conversions", "4", "--reference", "0.9"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_the_command_needs_a_reference(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    with pytest.raises(SystemExit):
        convert_main(["table.txt", "--conversions", "4"])
