import pathlib

import pytest

from verify.checks import Checks, read_checks
from verify.reset import read_unknowns

CASES = pathlib.Path(__file__).parent / "cases"


def test_checks_file_tally():
    tally = read_checks(CASES / "logic_checks.txt")
    assert (tally.checks, tally.failures) == (204, 2)
    assert tally.complete == ["codes", "reset"]
    assert tally.rows[1][4] == "+12.000 mV: 519 for 518"


@pytest.mark.parametrize("name", ["logic_checks_garbled.txt", "logic_checks_unfinished.txt",
                                  "logic_checks_overcounted.txt", "missing.txt"])
def test_bad_checks_files_fail(name):
    with pytest.raises((ValueError, OSError)):
        read_checks(CASES / name)


def test_checks_written_are_read_back(tmp_path):
    checks = Checks()
    checks.test = "codes"
    checks.equal("code_51", 51, 51)
    checks.equal("code_51", 52, 51, "ideal code")
    checks.equal("dout_capture", None, 7)
    checks.complete.append("codes")
    checks.write(tmp_path / "checks.txt")
    tally = read_checks(tmp_path / "checks.txt")
    assert (tally.checks, tally.failures) == (3, 2)
    assert tally.rows[0][4] == "ideal code: 52 for 51"


def test_reset_results_count_unknown_bits():
    unknowns, coverage = read_unknowns(CASES / "reset_test.txt")
    assert sum(unknowns.values()) == 10
    assert coverage["assertions"] == 14


@pytest.mark.parametrize("name", ["reset_test_garbled.txt", "reset_test_unfinished.txt", "missing.txt"])
def test_bad_reset_results_fail(name):
    with pytest.raises((ValueError, OSError)):
        read_unknowns(CASES / name)
