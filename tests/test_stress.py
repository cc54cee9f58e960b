import pathlib

import numpy as np
import pytest

from measure import stress_sequence
from measure.stress import (NetlistError, cell_nodes, groups_of, main, nets, save_lines, stress_figures,
                            subcircuit)
from measure.waves import WaveError, Waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
DECK = ROOT / "benches" / "stress.spice"
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def groups():
    return groups_of(DECK, SPICE)


def quiet_waves(found):
    """Every net at 0 V but vdd, which sits at VDD."""
    time = np.linspace(0, 600e-9, 6001)
    columns = {"time": time}
    for net in nets(found):
        columns[net] = np.zeros_like(time)
    columns["vdd"] = np.full_like(time, VDD)
    return Waves(columns)


def deck_lines(first, last):
    """Logical lines of the deck between two comment lines that begin with the given words."""
    lines = DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(first)) + 1
    stop = next(index for index, line in enumerate(lines[start:], start) if line.startswith(last))
    return [line for line in lines[start:stop] if line and not line.startswith("*")]


def test_every_measured_cell_is_found():
    found = groups()
    assert sorted(found) == ["comparator", "comparator_cells", "drive_enable", "driver", "sampler", "top_reset",
                             "trim_array", "trim_array_cells"]
    assert len(found["driver"]) == 22
    assert sorted(found["sampler"]) == ["xfe.xsn", "xfe.xsp"]
    assert sorted(found["top_reset"]) == ["xfe.xarray.xrn", "xfe.xarray.xrp"]


def test_bench_names_follow_the_ports():
    found = groups()
    names, devices = found["sampler"]["xfe.xsn"]
    assert names["vin"] == "vinn"
    assert names["bottom5"] == "xfe.botn10"
    assert names["boot_gate"] == "xfe.xsn.boot_gate"
    assert names["vss"] == "0"
    assert any(device == "xmbottom" for device, *_ in devices)
    names, _ = found["top_reset"]["xfe.xarray.xrn"]
    assert names["top_l"] == "top_ln"
    assert names["gate_m"] == "xfe.xarray.xrn.gate_m"
    names, _ = found["driver"]["xfe.xdn4"]
    assert names["bit"] == "bitn4"
    assert names["bottom"] == "xfe.botn4"
    names, _ = found["comparator"]["xcmp"]
    assert names["inp"] == "top_mp"
    assert names["tail"] == "xcmp.tail"


def test_quiet_run_sees_the_supply_alone():
    found = groups()
    figures, _ = stress_figures(quiet_waves(found), found, VDD)
    assert figures["stress_peak_v"] == pytest.approx(VDD)
    assert figures["stress_margin_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("side, other", [("p", "n"), ("n", "p")])
def test_worst_instance_wins_in_either_order(side, other):
    found = groups()
    waves = quiet_waves(found)
    waves.columns[f"top_l{side}"][:] = 1.5
    waves.columns[f"top_l{other}"][:] = 1.3
    figures, places = stress_figures(waves, found, VDD)
    assert figures["stress_top_reset_v"] == pytest.approx(1.5)
    assert figures["stress_margin_v"] == pytest.approx(VDD + 0.1 - 1.5)
    assert places["peak"][0].startswith(f"xfe.xarray.xr{side}.")


def test_negative_voltage_counts_by_magnitude():
    found = groups()
    waves = quiet_waves(found)
    waves.columns["xcmp.tail"][:] = 1.0
    waves.columns["top_mp"][:] = -0.45
    figures, places = stress_figures(waves, found, VDD)
    assert figures["stress_comparator_v"] == pytest.approx(1.45)
    assert figures["stress_comparator_margin_v"] == pytest.approx(VDD + 0.1 - 1.45)
    assert figures["stress_sampler_margin_v"] == pytest.approx(0.1)
    assert places["comparator"][:2] == ("xcmp.xinp", "vgs")


def test_a_short_spike_counts_with_its_time():
    found = groups()
    waves = quiet_waves(found)
    spike = (waves.time > 425.5e-9) & (waves.time < 426e-9)
    waves.columns["xfe.xsp.cascode"][spike] = -0.8
    figures, places = stress_figures(waves, found, VDD)
    assert figures["stress_sampler_v"] == pytest.approx(VDD + 0.8)
    assert places["peak"][0] == "xfe.xsp.xmcascode"
    assert 425.5e-9 < places["peak"][2] < 426e-9


@pytest.mark.parametrize("low, high", [("top_lp", "top_ln"), ("top_ln", "top_lp")])
def test_lowest_l_takes_either_side(low, high):
    found = groups()
    waves = quiet_waves(found)
    waves.columns[low][100] = -0.2
    waves.columns[high][200] = -0.05
    waves.columns["top_mp"][300] = -0.3
    figures, _ = stress_figures(waves, found, VDD)
    assert figures["lowest_l_v"] == pytest.approx(-0.2)
    assert figures["lowest_m_v"] == pytest.approx(-0.3)


def test_missing_column_fails():
    found = groups()
    waves = quiet_waves(found)
    del waves.columns["xfe.xarray.xrn.kick"]
    with pytest.raises(WaveError):
        stress_figures(waves, found, VDD)


def test_missing_instance_fails():
    with pytest.raises(NetlistError):
        cell_nodes(DECK, [(SPICE / "frontend.spice", "frontend", "xfe"), (SPICE / "sampler.spice", "sampler", "xsq")])


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError):
        subcircuit(CASES / "waves_good.txt", "sampler")
    with pytest.raises(NetlistError):
        subcircuit(ROOT / "spice" / "no_such_file.spice", "sampler")


def test_kit_cells_follow_their_ports():
    names, devices = groups()["comparator_cells"]["xcmp.xreset"]
    assert names["Y"] == "xcmp.reset"
    assert names["VSS"] == "0"
    assert names["net1"] == "xcmp.xreset.net1"
    assert len(devices) == 4


def test_kit_cells_without_pdk_root_fail(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError):
        groups()


def test_deck_without_a_measured_cell_fails(tmp_path):
    deck = tmp_path / "empty.spice"
    deck.write_text("empty\nr1 a 0 1k\n.end\n")
    with pytest.raises(NetlistError):
        groups_of(deck, SPICE)


def test_garbled_table_fails(tmp_path, capsys):
    table = tmp_path / "stress.txt"
    table.write_text(" time v(vdd)\n 0 1.2\n 1e-9 high\n")
    assert main([str(table), "--deck", str(DECK), "--spice", str(SPICE), "--supply", "1.2"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_deck_saves_every_net_the_measure_reads():
    saved = " ".join(line.lstrip(".save+ ") for line in deck_lines("* the nets that the measure", ".control"))
    assert saved.split() == " ".join(line.lstrip(".save+ ") for line in save_lines(groups())).split()


def test_deck_sources_follow_the_sequence():
    assert deck_lines("* the logic's outputs for those", "* the logic's output buffers") == \
        stress_sequence.source_lines()


def test_sequence_of_a_full_scale_conversion():
    assert stress_sequence.plates(1023, 2) == (0, 0)
    assert stress_sequence.plates(1023, 3) == (0b1000000000, 0b0111111111)
    assert stress_sequence.plates(1023, 12) == (1023, 0)
    assert stress_sequence.plates(1023, 13) == (0b1111100000, 0)
    assert stress_sequence.plates(0, 12) == (1, 1022)
    assert stress_sequence.plates(0, 15) == (0, 0b1111100000)
    assert stress_sequence.plates(639, 5) == (0b1010000000, 0b0101111111)


def test_sequence_resets_the_top_plates_one_edge_after_the_lsb_plates():
    assert stress_sequence.controls(12) == {"track": 0, "rst_top": 0, "en_n": 0, "search": 0}
    assert stress_sequence.controls(13) == {"track": 0, "rst_top": 0, "en_n": 1, "search": 0}
    assert stress_sequence.controls(14) == {"track": 0, "rst_top": 1, "en_n": 0, "search": 1}
    assert stress_sequence.controls(0) == {"track": 1, "rst_top": 1, "en_n": 1, "search": 0}
