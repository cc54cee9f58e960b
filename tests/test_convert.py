import numpy as np
import pytest

from measure.convert import convert_figures, conversions, main
from measure.waves import WaveError, Waves

from synthetic import PERIOD, VDD, add_conversions

REFERENCE = 0.9


def synthetic(codes, outputs, release=1e-6, ready_cycles=54.5, dips=None, trims=None):
    """A run with DONE pulses reading `outputs` for inputs at the centres of `codes`."""
    time = np.arange(0, release + (ready_cycles + 1 + 16 * len(codes) + 2) * PERIOD, 1e-9)
    columns = {"time": time, "sup": np.full_like(time, VDD), "vsup#branch": np.full_like(time, -10e-6),
               "refs": np.full_like(time, REFERENCE), "vrefs#branch": np.full_like(time, -2e-6),
               "rsts": np.full_like(time, 0.3), "vrsts#branch": np.zeros_like(time)}
    columns["rst_n"] = np.where(time >= release, VDD, 0.0)
    ready = release + ready_cycles * PERIOD
    columns["ready"] = np.where(time >= ready, VDD, 0.0)
    start = ready + PERIOD / 2
    starts = [start + 16 * PERIOD * number for number in range(len(codes))]
    add_conversions(columns, starts, [REFERENCE * (code - 511) / 512 for code in codes], outputs)
    for bit in range(6):
        columns[f"trim{bit}"] = np.full_like(time, VDD * (bit in (0, 5)))
    # a tracked code changes on the edge that starts cycle 15
    for start, trim in zip(starts, trims or []):
        held = time >= start + 15 * PERIOD
        for bit in range(6):
            columns[f"trim{bit}"][held] = VDD * ((trim >> bit) & 1)
    dips = dips or {}
    for node in ("top_lp", "top_ln", "top_mp", "top_mn"):
        trace = np.full_like(time, 0.3)
        if node in dips:
            trace[time.size * 3 // 4] = dips[node]
        columns[f"xcore.{node}"] = trace
    return Waves(columns)


CODES = [51, 384, 639, 972]


def test_reads_each_code_and_its_ideal():
    waves = synthetic(CODES, CODES)
    found = conversions(waves, PERIOD, REFERENCE, VDD / 2)
    assert [conversion.code for conversion in found] == CODES
    assert [conversion.ideal for conversion in found] == CODES


@pytest.mark.parametrize("outputs", [[54, 383, 639, 972], [51, 384, 638, 975]])
def test_code_error_is_the_largest_in_either_order(outputs):
    figures = convert_figures(synthetic(CODES, outputs), PERIOD, REFERENCE, 4)
    assert figures["code_error_lsb"] == 3


def test_ready_cycles_from_the_release():
    figures = convert_figures(synthetic(CODES, CODES, ready_cycles=54.5), PERIOD, REFERENCE, 4)
    assert figures["ready_cycles"] == pytest.approx(54.5, abs=0.02)


def test_trim_code_is_msb_first():
    figures = convert_figures(synthetic(CODES, CODES), PERIOD, REFERENCE, 4)
    assert figures["trim_code"] == 0b100001


def test_trim_at_each_done():
    figures = convert_figures(synthetic(CODES, CODES, trims=[34, 35, 33, 32]), PERIOD, REFERENCE, 4)
    assert [figures[f"trim_at_done_{number}"] for number in range(1, 5)] == [0b100001, 34, 35, 33]
    assert figures["trim_code"] == 33


def test_a_missing_trim_bit_fails():
    waves = synthetic(CODES, CODES)
    del waves.columns["trim3"]
    with pytest.raises(WaveError):
        convert_figures(waves, PERIOD, REFERENCE, 4)


def test_a_trim_bit_between_the_levels_fails():
    waves = synthetic(CODES, CODES)
    waves.columns["trim2"][:] = VDD / 2
    with pytest.raises(WaveError):
        convert_figures(waves, PERIOD, REFERENCE, 4)


def test_a_garbled_table_fails(tmp_path, capsys):
    table = tmp_path / "convert.txt"
    table.write_text(" time v(done)\n 0 0\n 1e-9 high\n")
    assert main([str(table), "--conversions", "4", "--reference", "0.9"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_lowest_voltage_of_each_node():
    dips = {"top_mp": -0.09, "top_mn": 0.1, "top_lp": 0.25}
    figures = convert_figures(synthetic(CODES, CODES, dips=dips), PERIOD, REFERENCE, 4)
    assert figures["lowest_mp_v"] == pytest.approx(-0.09)
    assert figures["lowest_mn_v"] == pytest.approx(0.1)
    assert figures["lowest_lp_v"] == pytest.approx(0.25)
    assert figures["lowest_ln_v"] == pytest.approx(0.3)


@pytest.mark.parametrize("dips, lowest", [({"top_lp": -0.2, "top_ln": 0.1}, -0.2),
                                           ({"top_lp": 0.1, "top_ln": -0.2}, -0.2)])
def test_lowest_l_is_the_lower_side(dips, lowest):
    figures = convert_figures(synthetic(CODES, CODES, dips=dips), PERIOD, REFERENCE, 4)
    assert figures["lowest_l_v"] == pytest.approx(lowest)


def test_lowest_voltage_ignores_the_start_up():
    waves = synthetic(CODES, CODES)
    waves.columns["xcore.top_mp"][5] = -0.5
    figures = convert_figures(waves, PERIOD, REFERENCE, 4)
    assert figures["lowest_mp_v"] == pytest.approx(0.3)


def test_analog_power_adds_vdd_and_vref():
    figures = convert_figures(synthetic(CODES, CODES), PERIOD, REFERENCE, 4)
    assert figures["analog_power_uw"] == pytest.approx(1.2 * 10 + 0.9 * 2)


def test_a_missing_conversion_fails():
    with pytest.raises(WaveError):
        convert_figures(synthetic(CODES[:3], CODES[:3]), PERIOD, REFERENCE, 4)


@pytest.mark.parametrize("given", [[51, 386, 639, 972], [53, 384, 639, 972]])
def test_agreement_takes_the_largest_difference(monkeypatch, tmp_path, given):
    import model.agree
    from measure.convert import agreement

    class Options:
        reference = REFERENCE

    class Comparator:
        def tracked_code(self):
            return 44

    class Converter:
        comparator = Comparator()

    shifts = []

    def model_codes(*arguments):
        shifts.append(arguments[-1])
        return np.array(given), Converter()

    monkeypatch.setattr(model.agree, "model_codes", model_codes)
    (tmp_path / "run.log").write_text("Circuit: convert\ninput_shift_v = 2.500000e-02\nNo. of Data Rows : 9\n")
    for variable, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VRST", "0.3"), ("SIGNOFF_VCM", "0.45"),
                            ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(variable, value)
    found = conversions(synthetic(CODES, CODES), PERIOD, REFERENCE, VDD / 2)
    figures = agreement(found, Options())
    assert figures["code_diff_lsb"] == 2
    assert figures["model_trim_code"] == 44
    assert shifts == [pytest.approx(0.025)]


@pytest.mark.parametrize("log", ["", "input_shift_v = 0.03\ninput_shift_v = 0.03\n", "input_shift_v = none\n"])
def test_the_input_shift_must_be_in_the_run_log_once(tmp_path, log):
    from measure.convert import run_input_shift
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(WaveError):
        run_input_shift(path)


def test_agreement_fails_outside_a_run(monkeypatch):
    from measure.convert import agreement
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveError):
        agreement([], None)


def test_total_power_adds_the_logic(tmp_path):
    from measure.convert import total_power
    report = tmp_path / "logic_power.txt"
    report.write_text("Group Internal Switching Leakage Total\nlogic_power_uw = 49.5\n")
    assert total_power(8.25, report) == {"logic_power_uw": 49.5, "power_uw": pytest.approx(57.75)}


def test_total_power_fails_on_a_missing_or_garbled_report(tmp_path):
    from measure.convert import total_power
    with pytest.raises(WaveError):
        total_power(8.25, tmp_path / "missing.txt")
    report = tmp_path / "logic_power.txt"
    report.write_text("logic_power_uw = lots\n")
    with pytest.raises(WaveError):
        total_power(8.25, report)
