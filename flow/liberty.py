"""A Liberty copy whose unconditional internal power tables apply only to the states that no condition covers.

OpenSTA adds an internal_power group without a `when` on top of the conditional group that applies,
while Liberty takes it as the default for the states the conditions leave out. Such a group on a pin
that also has conditional groups for the same related pin is given the `when` of the uncovered
states, or removed when the conditions cover every state. Every other byte of the file is kept.
"""

import argparse
import dataclasses
import pathlib
import re
import sys

# the truth tables are enumerated whole
MOST_VARIABLES = 12

HEADER = re.compile(r"([A-Za-z_][\w.]*)\s*\((.*)\)\s*$", re.DOTALL)
SIMPLE = re.compile(r"([A-Za-z_][\w.]*)\s*:\s*(.*?)\s*;?\s*$", re.DOTALL)
COMPLEX = re.compile(r"([A-Za-z_][\w.]*)\s*\((.*)\)\s*;?\s*$", re.DOTALL)
TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])(?![\w\[])|([!&*|+()]))")


class LibertyError(Exception):
    """The Liberty text or one of its conditions cannot be parsed."""


def line_of(text, offset):
    return text.count("\n", 0, offset) + 1


@dataclasses.dataclass
class Attribute:
    name: str
    value: str
    start: int
    end: int
    simple: bool


@dataclasses.dataclass
class Group:
    name: str
    arguments: str
    start: int
    open: int
    parent: "Group | None" = None
    end: int = -1
    groups: list = dataclasses.field(default_factory=list)
    attributes: list = dataclasses.field(default_factory=list)

    def attribute(self, name):
        """The value of the last simple attribute of that name, without its quotes, or None."""
        found = None
        for attribute in self.attributes:
            if attribute.simple and attribute.name == name:
                found = attribute
        return None if found is None else found.value.strip().strip('"').strip()

    def complex_attribute(self, name):
        for attribute in self.attributes:
            if not attribute.simple and attribute.name == name:
                return attribute.value
        return None

    def children(self, name, arguments=None):
        return [group for group in self.groups if group.name == name
                and (arguments is None or group.arguments.strip().strip('"') == arguments)]

    def walk(self):
        yield self
        for group in self.groups:
            yield from group.walk()

    def enclosing(self, name):
        group = self.parent
        while group is not None and group.name != name:
            group = group.parent
        return group


def string_end(text, start):
    index = start + 1
    while index < len(text):
        if text[index] == "\\":
            index += 2
            continue
        if text[index] == '"':
            return index + 1
        index += 1
    raise LibertyError(f"unterminated string at line {line_of(text, start)}")


def statement(text, start, end):
    raw = text[start:end]
    for pattern, simple in ((SIMPLE, True), (COMPLEX, False)):
        match = pattern.fullmatch(raw.strip())
        if match:
            return Attribute(match.group(1), match.group(2), start, end, simple)
    raise LibertyError(f"cannot parse the statement at line {line_of(text, start)}: {raw.strip()[:60]!r}")


def parse(text):
    """The tree of groups of a Liberty text, each with its attributes and their offsets."""
    root = Group("", "", 0, 0)
    current = root
    pending = None
    index = 0
    while index < len(text):
        char = text[index]
        if text.startswith("/*", index):
            close = text.find("*/", index + 2)
            if close < 0:
                raise LibertyError(f"unterminated comment at line {line_of(text, index)}")
            index = close + 2
            continue
        if char == '"':
            if pending is None:
                pending = index
            index = string_end(text, index)
            continue
        if char == ";":
            if pending is not None:
                current.attributes.append(statement(text, pending, index + 1))
            pending = None
        elif char == "{":
            match = HEADER.fullmatch(text[pending:index].strip()) if pending is not None else None
            if not match:
                raise LibertyError(f"a group at line {line_of(text, index)} has no name")
            group = Group(match.group(1), match.group(2), pending, index, current)
            current.groups.append(group)
            current = group
            pending = None
        elif char == "}":
            if pending is not None:
                current.attributes.append(statement(text, pending, index))
            if current is root:
                raise LibertyError(f"unbalanced '}}' at line {line_of(text, index)}")
            current.end = index + 1
            current = current.parent
            pending = None
        elif not char.isspace() and char != "\\" and pending is None:
            pending = index
        index += 1
    if current is not root:
        raise LibertyError(f"group {current.name} ({current.arguments}) at line {line_of(text, current.start)} "
                           f"is not closed")
    return root


# conditions

def tokens(text):
    found = []
    index = 0
    text = text.rstrip()
    while index < len(text):
        match = TOKEN.match(text, index)
        if not match:
            raise LibertyError(f"cannot parse the condition {text!r} at {text[index:].strip()!r}")
        name, constant, operator = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", constant == "1"))
        else:
            found.append(("operator", operator))
        index = match.end()
    return found


class Condition:
    """A Liberty boolean expression: '!', '&' or '*' or a space for and, '|' or '+' for or, and parentheses."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0
        if not self.tokens:
            raise LibertyError("an empty condition")
        self.tree = self.disjunction()
        if self.position != len(self.tokens):
            raise LibertyError(f"cannot parse the condition {text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("operator", "|"), ("operator", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.factor()
        while True:
            kind, value = self.peek()
            if kind == "operator" and value in "&*":
                self.take()
            elif not (kind in ("name", "constant") or value in ("!", "(")):
                return tree
            tree = ("and", tree, self.factor())

    def factor(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "!":
            return ("not", self.factor())
        if value == "(":
            tree = self.disjunction()
            if self.take() != ("operator", ")"):
                raise LibertyError(f"unbalanced parentheses in the condition {self.text!r}")
            return tree
        raise LibertyError(f"cannot parse the condition {self.text!r}")

    def names(self, tree=None):
        tree = self.tree if tree is None else tree
        if tree[0] == "name":
            return [tree[1]]
        if tree[0] == "constant":
            return []
        found = []
        for branch in tree[1:]:
            found += [name for name in self.names(branch) if name not in found]
        return found

    def value(self, state, tree=None):
        tree = self.tree if tree is None else tree
        kind = tree[0]
        if kind == "name":
            return state[tree[1]]
        if kind == "constant":
            return tree[1]
        if kind == "not":
            return not self.value(state, tree[1])
        if kind == "and":
            return self.value(state, tree[1]) and self.value(state, tree[2])
        return self.value(state, tree[1]) or self.value(state, tree[2])


def states(names):
    for number in range(1 << len(names)):
        yield number, {name: bool(number >> (len(names) - 1 - place) & 1) for place, name in enumerate(names)}


def prime_implicants(minterms):
    """Cubes (value, mask) that cover the minterms, the mask's bits free."""
    cubes = {(term, 0) for term in minterms}
    primes = set()
    while cubes:
        merged = set()
        used = set()
        for first in cubes:
            for second in cubes:
                difference = first[0] ^ second[0]
                if first[1] == second[1] and first[0] < second[0] and difference & (difference - 1) == 0:
                    merged.add((first[0] & second[0], first[1] | difference))
                    used.update((first, second))
        primes |= cubes - used
        cubes = merged
    return primes


def covered(cube, term):
    return term & ~cube[1] == cube[0]


def cover(minterms):
    """A small set of prime implicants that covers the minterms: the essential ones, then the widest."""
    primes = sorted(prime_implicants(minterms), key=lambda cube: (-bin(cube[1]).count("1"), cube))
    left = set(minterms)
    chosen = []
    for term in sorted(minterms):
        holders = [cube for cube in primes if covered(cube, term)]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    for cube in chosen:
        left -= {term for term in left if covered(cube, term)}
    while left:
        best = max(primes, key=lambda cube: sum(covered(cube, term) for term in left))
        chosen.append(best)
        left -= {term for term in left if covered(best, term)}
    return sorted(chosen, key=lambda cube: (-bin(cube[1]).count("1"), -cube[0]))


def expression(cubes, names):
    """Liberty text for a sum of cubes, in the kit's own style, for example '(!RESET_B * Q)'."""
    products = []
    for value, mask in cubes:
        literals = []
        for place, name in enumerate(names):
            bit = 1 << (len(names) - 1 - place)
            if not mask & bit:
                literals.append(name if value & bit else f"!{name}")
        products.append(literals)
    if len(products) == 1:
        return products[0][0] if len(products[0]) == 1 else f"({' * '.join(products[0])})"
    return " + ".join(literals[0] if len(literals) == 1 else f"({' * '.join(literals)})"
                      for literals in products)


def uncovered(conditions):
    """The `when` of the states that none of the conditions covers, '' when they cover all, None when none."""
    parsed = [Condition(text) for text in conditions]
    names = []
    for condition in parsed:
        names += [name for name in condition.names() if name not in names]
    if len(names) > MOST_VARIABLES:
        raise LibertyError(f"the conditions {conditions} have {len(names)} variables, "
                           f"more than {MOST_VARIABLES}")
    minterms = [number for number, state in states(names)
                if not any(condition.value(state) for condition in parsed)]
    if not minterms:
        return ""
    if len(minterms) == 1 << len(names):
        return None
    text = expression(cover(minterms), names)
    check = Condition(text)
    if [number for number, state in states(names) if check.value(state)] != minterms:
        raise LibertyError(f"the uncovered states of {conditions} were written wrongly as {text!r}")
    return text


# correction

@dataclasses.dataclass
class Change:
    cell: str
    pin: str
    related_pin: "str | None"
    when: "str | None"


@dataclasses.dataclass
class Summary:
    conditioned: int
    removed: int
    changes: list

    def __str__(self):
        return (f"internal_power groups given a when: {self.conditioned}\n"
                f"internal_power groups removed: {self.removed}")


def whole_lines(text, start, end):
    """The span widened to whole lines when nothing but blanks shares those lines with it."""
    line_start = text.rfind("\n", 0, start) + 1
    line_end = text.find("\n", end)
    line_end = len(text) if line_end < 0 else line_end + 1
    if text[line_start:start].strip() or text[end:line_end].strip():
        return start, end
    return line_start, line_end


def indentation(text, group):
    first = min([item.start for item in group.attributes + group.groups], default=None)
    if first is None:
        return ""
    line_start = text.rfind("\n", 0, first) + 1
    return text[line_start:first] if not text[line_start:first].strip() else ""


def edits(text, root):
    """The replacements (start, end, text) and the changes they make."""
    found = []
    changes = []
    pins = {}
    for group in root.walk():
        if group.name == "internal_power" and group.parent is not None:
            related = group.attribute("related_pin")
            pins.setdefault((id(group.parent), related), (group.parent, related, []))[2].append(group)
    for pin, related, groups in pins.values():
        defaults = [group for group in groups if group.attribute("when") is None]
        conditions = [group.attribute("when") for group in groups if group.attribute("when") is not None]
        if not defaults or not conditions:
            continue
        cell = pin.enclosing("cell")
        where = f"cell {cell.arguments.strip() if cell else '?'}, pin {pin.arguments.strip()}"
        try:
            when = uncovered(conditions)
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None
        if when is None:
            continue
        for group in defaults:
            if when == "":
                start, end = whole_lines(text, group.start, group.end)
                found.append((start, end, ""))
            else:
                anchor = [item for item in group.attributes if item.simple and item.name == "related_pin"]
                position = anchor[-1].end if anchor else group.open + 1
                found.append((position, position, f'\n{indentation(text, group)}when : "{when}";'))
            changes.append(Change(cell.arguments.strip().strip('"') if cell else "",
                                  pin.arguments.strip().strip('"'), related, when or None))
    return found, changes


def generated_comment(source):
    return (f"/* Generated by flow/liberty.py from {source}.\n"
            f"   Do not edit: run 'python3 -m flow.liberty' on the source again instead. */\n")


def corrected_text(text, source):
    root = parse(text)
    replacements, changes = edits(text, root)
    pieces = []
    last = 0
    for start, end, insert in sorted(replacements):
        if start < last:
            raise LibertyError(f"overlapping edits at line {line_of(text, start)}")
        pieces += [text[last:start], insert]
        last = end
    pieces.append(text[last:])
    removed = sum(1 for change in changes if change.when is None)
    return generated_comment(source) + "".join(pieces), Summary(len(changes) - removed, removed, changes)


def correct_liberty(source_path, output_path):
    """Writes the corrected copy of a Liberty file and returns the Summary of what was changed."""
    source_path = pathlib.Path(source_path)
    output_path = pathlib.Path(output_path)
    # surrogateescape and newline='' keep every byte, the line ends too
    with open(source_path, encoding="utf-8", errors="surrogateescape", newline="") as handle:
        text = handle.read()
    output, summary = corrected_text(text, source_path.resolve())
    output_path.parent.mkdir(parents=True, exist_ok=True)
    with open(output_path, "w", encoding="utf-8", errors="surrogateescape", newline="") as handle:
        handle.write(output)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flow.liberty", description=__doc__.splitlines()[0])
    parser.add_argument("input", help="Liberty file, such as the kit's sg13g2_stdcell_typ_1p20V_25C.lib")
    parser.add_argument("output", help="corrected copy to write")
    options = parser.parse_args(argv)
    try:
        summary = correct_liberty(options.input, options.output)
    except (LibertyError, OSError) as error:
        print(f"flow.liberty: {error}", file=sys.stderr)
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
