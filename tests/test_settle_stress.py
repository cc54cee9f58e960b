import pathlib

import numpy as np
import pytest

from measure.settle_stress import frontend_sides, stress_figures
from measure.stress import NetlistError, cell_nodes
from measure.waves import WaveError, Waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
DECK = ROOT / "benches" / "settle.spice"
VDD = 1.2
STOP = 550e-9


def sides():
    return {side: cell_nodes(DECK, levels) for side, levels in frontend_sides(SPICE).items()}


def quiet_waves(sides):
    """Every sampler and top-reset net at 0 V, vdd at VDD, track high from 50 to 425 ns."""
    time = np.linspace(0, 600e-9, 6001)
    columns = {"time": time}
    for names, _ in sides.values():
        for net in names.values():
            columns[net] = np.zeros_like(time)
    columns["vdd"] = np.full_like(time, VDD)
    columns["track"] = np.where((time > 50e-9) & (time < 425e-9), VDD, 0.0)
    return Waves(columns)


def test_bench_names_follow_the_frontend_ports():
    names, devices = sides()["xsn"]
    assert names["vin"] == "vinn"
    assert names["bottom5"] == "xfe.botn10"
    assert names["boot_gate"] == "xfe.xsn.boot_gate"
    assert names["vss"] == "0"
    assert any(device == "xmbottom" for device, *_ in devices)


def test_bench_names_follow_the_dac_array_ports():
    names, devices = sides()["xrn"]
    assert names["top_l"] == "top_ln"
    assert names["vrst"] == "vrst"
    assert names["gate_m"] == "xfe.xarray.xrn.gate_m"
    assert names["vss"] == "0"
    assert any(device == "xmrl" for device, *_ in devices)


def test_quiet_run_sees_the_supply_alone():
    found = sides()
    figures, places = stress_figures(quiet_waves(found), found, VDD, STOP)
    assert figures["stress_steady_v"] == pytest.approx(VDD)
    assert figures["stress_margin_v"] == pytest.approx(0.1)


@pytest.mark.parametrize("side, other", [("xrp", "xrn"), ("xrn", "xrp")])
def test_worst_side_wins_in_either_order(side, other):
    found = sides()
    waves = quiet_waves(found)
    waves.columns[f"top_l{side[-1]}"][:] = 1.5
    waves.columns[f"top_l{other[-1]}"][:] = 1.3
    figures, places = stress_figures(waves, found, VDD, STOP)
    assert figures["stress_steady_v"] == pytest.approx(1.5)
    assert figures["stress_margin_v"] == pytest.approx(VDD + 0.1 - 1.5)
    assert places["steady"][0].startswith(side)


def test_negative_voltage_counts_by_magnitude():
    found = sides()
    waves = quiet_waves(found)
    waves.columns["xfe.xarray.xrp.gate_m"][:] = -0.4
    waves.columns["top_mp"][:] = 1.0
    figures, _ = stress_figures(waves, found, VDD, STOP)
    assert figures["stress_steady_v"] == pytest.approx(1.4)


def test_spike_at_a_track_edge_is_peak_not_steady():
    found = sides()
    waves = quiet_waves(found)
    spike = (waves.time > 425.5e-9) & (waves.time < 427e-9)
    waves.columns["xfe.xsp.cascode"][spike] = -0.8
    figures, places = stress_figures(waves, found, VDD, STOP)
    assert figures["stress_steady_v"] == pytest.approx(VDD)
    assert figures["stress_peak_v"] == pytest.approx(VDD + 0.8)
    assert places["peak"][0] == "xsp.xmcascode"


def test_after_the_window_is_ignored():
    found = sides()
    waves = quiet_waves(found)
    waves.columns["top_mn"][waves.time > 560e-9] = 3.0
    figures, _ = stress_figures(waves, found, VDD, STOP)
    assert figures["stress_peak_v"] == pytest.approx(VDD)


def test_missing_column_fails():
    found = sides()
    waves = quiet_waves(found)
    del waves.columns["xfe.xarray.xrn.kick"]
    with pytest.raises(WaveError):
        stress_figures(waves, found, VDD, STOP)


def test_missing_instance_fails():
    with pytest.raises(NetlistError):
        cell_nodes(DECK, [(SPICE / "frontend.spice", "frontend", "xfe"), (SPICE / "sampler.spice", "sampler", "xsq")])
