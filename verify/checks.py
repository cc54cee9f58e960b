"""Tally of the logic bench's checks and the file that carries it from the simulation to the runner.

Each line of the file is tab-separated: `row`, test, check, evaluations, failures and the first
failure's text, or `complete` and the name of a test that ran to its end.
"""

from dataclasses import dataclass, field


class Checks:
    def __init__(self):
        self.rows = {}
        self.complete = []
        self.test = "none"

    def equal(self, name, actual, expected, where=""):
        passed = actual is not None and actual == expected
        if not passed:
            self._count(name, False, f"{where}: {actual} for {expected}" if where else f"{actual} for {expected}")
        else:
            self._count(name, True, "")
        return passed

    def true(self, name, passed, detail=""):
        self._count(name, bool(passed), detail)
        return bool(passed)

    def _count(self, name, passed, detail):
        row = self.rows.setdefault((self.test, name), [0, 0, ""])
        row[0] += 1
        if not passed:
            row[1] += 1
            if not row[2]:
                row[2] = " ".join(detail.split()) or "failed"

    def write(self, path):
        with open(path, "w") as out:
            for (test, name), (evaluated, failed, first) in self.rows.items():
                out.write(f"row\t{test}\t{name}\t{evaluated}\t{failed}\t{first}\n")
            for test in self.complete:
                out.write(f"complete\t{test}\n")


@dataclass
class Tally:
    rows: list = field(default_factory=list)
    complete: list = field(default_factory=list)

    @property
    def checks(self):
        return sum(row[2] for row in self.rows)

    @property
    def failures(self):
        return sum(row[3] for row in self.rows)


def read_checks(path):
    """The tally in a checks file; ValueError for a file that is empty or not in the format."""
    tally = Tally()
    with open(path) as source:
        for number, line in enumerate(source, 1):
            fields = line.rstrip("\n").split("\t")
            if fields[0] == "row" and len(fields) == 6:
                try:
                    evaluated, failed = int(fields[3]), int(fields[4])
                except ValueError:
                    raise ValueError(f"{path}:{number}: counts are not integers") from None
                if evaluated < 1 or not 0 <= failed <= evaluated:
                    raise ValueError(f"{path}:{number}: {failed} failures of {evaluated} evaluations")
                tally.rows.append((fields[1], fields[2], evaluated, failed, fields[5]))
            elif fields[0] == "complete" and len(fields) == 2 and fields[1]:
                tally.complete.append(fields[1])
            else:
                raise ValueError(f"{path}:{number}: not a row or complete line")
    if not tally.rows or not tally.complete:
        raise ValueError(f"{path}: no checks, or no test ran to its end")
    unfinished = {row[0] for row in tally.rows} - set(tally.complete)
    if unfinished:
        raise ValueError(f"{path}: checks of tests that did not finish: {', '.join(sorted(unfinished))}")
    return tally
