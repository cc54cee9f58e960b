import collections

import gdstk
import pytest

from layout import cdac


def test_every_bit_is_centred_on_its_side():
    counts = collections.Counter()
    sums = collections.defaultdict(lambda: [0.0, 0.0])
    for row_from_top, line in enumerate(cdac.PLACEMENT):
        for column, cell in enumerate(line.split()):
            counts[cell] += 1
            sums[cell][0] += column - 3.5
            sums[cell][1] += 3.5 - row_from_top
    assert counts == {"9": 16, "8": 8, "7": 4, "6": 2, "5": 1, "s": 1,
                      "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "b": 1}
    for bit in "98764321":
        assert sums[bit] == [0.0, 0.0], bit


def test_m_and_l_columns_hold_their_own_units():
    for line in cdac.PLACEMENT:
        cells = line.split()
        assert all(cells[column] in "98765s" for column in cdac.M_COLUMNS)
        assert all(cells[column] in "43210b" for column in cdac.L_COLUMNS)


def test_drawing_has_every_unit_and_the_bridge_at_its_size(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text("* cdac\n.param bridge_side=6.9u\n")
    side = cdac.bridge_side_from_netlist(netlist)
    assert side == pytest.approx(6.9)

    output = tmp_path / "cdac.gds"
    cdac.build(side, output)
    cell = gdstk.read_gds(output).cells[0]
    mims = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == cdac.MIM]
    sizes = collections.Counter(round(polygon.area(), 3) for polygon in mims)
    assert len(mims) == 180
    assert sizes[round(6.7 * 6.7, 3)] == 178
    assert sizes[round(6.9 * 6.9, 3)] == 2
    labels = {label.text for label in cell.labels}
    assert labels == {"top_mp", "top_lp", "top_mn", "top_ln", "vss"} | {
        f"bot{side}{bit}" for side in "pn" for bit in range(11)}


def test_netlist_without_bridge_size_fails(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text("* cdac\n.param unit_side=6.7u\n")
    with pytest.raises(SystemExit):
        cdac.bridge_side_from_netlist(netlist)
