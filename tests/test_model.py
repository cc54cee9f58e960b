import numpy as np
import pytest

from model.blocks import BlockResults, BlockRunError, parse
from model.converter import Comparator, Converter, code_centre, ideal_code
from model.dac import BOTTOMS, TOPS, Dac
from model.linearity import dnl_inl, transition_levels
from model.spectrum import CYCLES, sine_input, sndr_db

REFERENCE = 0.9


def exact_dac():
    # the bridge that makes the lsb array weigh exactly 1/32 of an msb unit
    unit, parasitic_l = 68.4e-15, 42e-15
    return Dac.nominal(unit=unit, bridge=(31 * unit + parasitic_l) / 31, parasitic_l=parasitic_l)


def test_exact_dac_gives_every_ideal_code():
    converter = Converter(exact_dac(), Comparator(0.0))
    codes = np.arange(1024)
    assert np.array_equal(converter.convert(code_centre(codes, REFERENCE), noisy=False), codes)
    assert np.array_equal(ideal_code(code_centre(codes, REFERENCE), REFERENCE), codes)


def test_over_range_clips():
    converter = Converter(exact_dac(), Comparator(0.0))
    codes = converter.convert([-1.02 * REFERENCE, 1.02 * REFERENCE], noisy=False)
    assert list(codes) == [0, 1023]


def test_lsb_bit_short_of_one_unit_gives_minus_one_lsb_dnl():
    dac = exact_dac()
    short = dac.top_bottom.copy()
    # bit 4 of the p lsb array with 15 units instead of 16
    short[1, BOTTOMS.index("botp4")] *= 15 / 16
    levels = transition_levels(Converter(Dac(dac.top_top, short, REFERENCE, 0.3), Comparator(0.0)))
    dnl, _ = dnl_inl(levels)
    assert -1.05 < dnl.min() < -0.45
    exact, _ = dnl_inl(transition_levels(Converter(exact_dac(), Comparator(0.0))))
    assert np.max(np.abs(exact)) < 0.02


def test_bridge_error_sets_dnl_at_every_32_codes():
    unit, parasitic_l = 68.4e-15, 42e-15
    exact_bridge = (31 * unit + parasitic_l) / 31
    small = Dac.nominal(unit=unit, bridge=exact_bridge * 0.98, parasitic_l=parasitic_l)
    dnl, _ = dnl_inl(transition_levels(Converter(small, Comparator(0.0))))
    worst = np.argsort(np.abs(dnl))[-20:] + 1
    # the dnl entry k is the width of code k, and the wide codes end an lsb array's range
    assert np.all((worst + 1) % 32 == 0)


def test_offset_moves_transitions_and_its_sign():
    converter = Converter(exact_dac(), Comparator(0.0))
    shifted = Converter(exact_dac(), Comparator(0.01))
    # a positive offset reads the dac higher, so every transition moves up by the offset over the
    # dac's attenuation on M, about 0.93
    difference = transition_levels(shifted) - transition_levels(converter)
    assert np.allclose(difference, difference.mean(), atol=2e-6)
    assert 0.0104 < difference.mean() < 0.0110


def test_ideal_sndr_is_quantisation_noise():
    converter = Converter(exact_dac(), Comparator(0.0))
    sndr = sndr_db(converter.convert(sine_input(REFERENCE), noisy=False), CYCLES)
    # 6.02 N + 1.76 dB at full scale, 1 dB less at -1 dBFS
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_noise_lowers_sndr_by_its_power():
    quiet = Converter(exact_dac(), Comparator(0.0, noise=0.0), seed=3)
    noisy = Converter(exact_dac(), Comparator(0.0, noise=1e-3), seed=3)
    signal = sine_input(REFERENCE)
    lsb = 2 * REFERENCE / 1024
    expected = 10 * np.log10((REFERENCE * 10 ** (-1 / 20)) ** 2 / 2 / (lsb ** 2 / 12 + 1e-3 ** 2))
    assert sndr_db(noisy.convert(signal), CYCLES) == pytest.approx(expected, abs=0.7)
    assert sndr_db(quiet.convert(signal), CYCLES) > sndr_db(noisy.convert(signal), CYCLES) + 3


def test_sndr_of_a_sine_with_known_noise_floor():
    points = 4096
    phase = 2 * np.pi * CYCLES * np.arange(points) / points
    record = 100 * np.sin(phase) + np.random.default_rng(5).normal(size=points)
    # signal power 5000 against noise power 1
    assert sndr_db(record, CYCLES) == pytest.approx(10 * np.log10(5000), abs=0.3)


def test_sndr_fails_on_a_pure_sine():
    record = np.sin(2 * np.pi * CYCLES * np.arange(4096) / 4096)
    with pytest.raises(ValueError):
        sndr_db(record, CYCLES)


def test_tracked_code_and_residual():
    comparator = Comparator.linear(0.03, 2e-3)
    # offset(c) = 30 mV + (c - 31.5) 2 mV is nearest zero at c = 16.5, so 16 or 17 at 1 mV
    assert comparator.tracked_code() in (16, 17)
    assert abs(comparator.residual_offset) == pytest.approx(1e-3)
    assert comparator.offset_at(20, search=True) == pytest.approx(comparator.offset_at(20) - 1e-3)


def test_trim_search_direction_follows_the_logic():
    converter = Converter.ideal(offset=0.02, trim_step=2e-3)
    # a positive offset decides 1, which clears the trim bit under trial
    assert converter.decide_reset(trim=32)
    assert not converter.decide_reset(trim=0)


def block_values(sense=0.0, gain=-0.5):
    values = {}
    dac = exact_dac()
    matrix = np.hstack([dac.top_top, dac.top_bottom])
    for row in range(4):
        for column in range(len(TOPS) + len(BOTTOMS)):
            values[f"c_{row}_{column}"] = matrix[row, column]
    values.update({"sense_offset": sense, "side_current_p": 30e-6, "side_current_n": 30e-6, "gain_dc": gain, "noise_v": 150e-6,
                   "cdi_p_0": 90e-15, "cdi_p_63": 240e-15, "cdi_n_0": 240e-15, "cdi_n_63": 90e-15})
    return values


def test_block_results_give_the_dac_and_a_trim_that_nulls_offset():
    results = BlockResults(block_values(sense=-0.5e-3 * -0.5), REFERENCE, 0.3)
    assert np.allclose(results.dac().top_top, exact_dac().top_top)
    comparator = results.comparator()
    assert comparator.raw_offset == pytest.approx(-0.5e-3)
    # step = 2 dC / C * I / gm = 2 (150/63 fF) / 165 fF * 30 uA / 0.5 mS
    step = 2 * (150e-15 / 63) / 165e-15 * 30e-6 / 0.5e-3
    assert comparator.trim_offsets[1] - comparator.trim_offsets[0] == pytest.approx(step, rel=1e-6)
    assert abs(comparator.residual_offset) <= step / 2


def test_trim_nulls_where_the_slopes_of_both_sides_balance():
    # 40 and 25 uA balance at C_p / C_n = 1.6, which the banks below reach at code 40
    values = block_values(sense=1000 * (40e-6 - 25e-6))
    values.update({"side_current_p": 40e-6, "side_current_n": 25e-6,
                   "cdi_p_0": 120e-15, "cdi_p_63": 183e-15, "cdi_n_0": 140e-15, "cdi_n_63": 77e-15})
    offsets = BlockResults(values, REFERENCE, 0.3).comparator().trim_offsets
    assert offsets[40] == pytest.approx(0, abs=1e-9)
    assert offsets[39] * offsets[41] < 0


def test_block_results_fail_on_a_missing_value():
    values = block_values()
    del values["c_2_7"]
    with pytest.raises(BlockRunError):
        BlockResults(values, REFERENCE, 0.3).dac()


def test_block_results_fail_on_no_gain():
    with pytest.raises(BlockRunError):
        BlockResults(block_values(gain=0.0), REFERENCE, 0.3).comparator()


def test_parse_reads_printed_values_and_skips_garbled_lines():
    text = "noise_v = 1.5e-04\nc_0_0 = 2.3e-12\nnoise_v = garbled\nTotal analysis time (seconds) = 0.5\n"
    values = parse(text)
    assert values == {"noise_v": 1.5e-4, "c_0_0": 2.3e-12}


def test_header_of_takes_the_lines_above_the_cells(tmp_path):
    from model.agree import header_of
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib models.lib mos_tt\n.temp 27\n.include cells.spice\nxdut a b cell\n")
    header = header_of(deck, tmp_path / "model")
    assert header.read_text() == ".lib models.lib mos_tt\n.temp 27\n"


def test_header_of_fails_without_cells_or_models(tmp_path):
    from model.agree import header_of
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.lib models.lib mos_tt\nxdut a b cell\n")
    with pytest.raises(BlockRunError):
        header_of(deck, tmp_path / "model")
    deck.write_text("* run\n.temp 27\n.include cells.spice\n")
    with pytest.raises(BlockRunError):
        header_of(deck, tmp_path / "model")
    with pytest.raises(BlockRunError):
        header_of(tmp_path / "missing.sp", tmp_path / "model")
