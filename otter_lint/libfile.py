# Liberty reading

import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import WithUnit

POWER_PREFIXES = {"m": Decimal(10) ** 9, "u": Decimal(10) ** 6, "n": Decimal(1000), "p": Decimal(1)}
POWER_MULTIPLIERS = (Decimal(1), Decimal(10), Decimal(100))
POWER_UNIT = re.compile(r"\s*(\d+(?:\.\d*)?)\s*([munp])W\s*")
TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<number>\d+)|(?P<symbol>[!'&*|+^()]))")
OPERANDS = ("name", "number", "(", "!")


class LibertyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Leakage:
    when: str | None
    pw: float


def text(value):
    return value.value if hasattr(value, "value") else str(value)


def numbers(value, where):
    """Every number of a Liberty list attribute, rows joined, in file order, as written."""
    parts = value if isinstance(value, list) else [value]
    found = []
    for part in ",".join(text(item) for item in parts).split(","):
        try:
            number = Decimal(part.strip())
        except InvalidOperation:
            raise LibertyError(f"{where}: {part.strip()!r} is not a number") from None
        if not number.is_finite():
            raise LibertyError(f"{where}: {part.strip()!r} is not a finite number")
        found.append(number)
    return found


def rows(value, width, where):
    parts = value if isinstance(value, list) else [value]
    found = [numbers(part, where) for part in parts]
    short = [k for k, row in enumerate(found) if len(row) != width]
    if short:
        raise LibertyError(f"{where}: row {short[0]} holds {len(found[short[0]])} values, "
                           f"not the {width} of index_2")
    return found


# Files and cells

def read(path):
    """The library group of a Liberty file."""
    try:
        content = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty {path} cannot be read ({error})") from None
    try:
        library = parse_liberty(content)
    except LibertyParserError as error:
        raise LibertyError(f"Liberty {path} cannot be parsed ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"Liberty {path} holds a {library.group_name} group, not a library")
    return library


def cell_names(library):
    return [text(group.args[0]) for group in library.get_groups("cell") if group.args]


def cell(library, name, path):
    found = [group for group in library.get_groups("cell") if group.args and text(group.args[0]) == name]
    if not found:
        raise LibertyError(f"Liberty {path} has no cell {name}")
    if len(found) > 1:
        raise LibertyError(f"Liberty {path} holds cell {name} {len(found)} times")
    return found[0]


def single(group, key, where):
    """The one value of an attribute, or None where the group does not give it."""
    values = group.get_attributes(key)
    if len(values) > 1:
        raise LibertyError(f"{where} gives {key} {len(values)} times")
    return values[0] if values else None


# Leakage

def power_scale(library, path):
    """pW in one leakage_power_unit of the library."""
    unit = single(library, "leakage_power_unit", f"Liberty {path}")
    if unit is None:
        raise LibertyError(f"Liberty {path} has no leakage_power_unit")

    # Read an unquoted unit, which the parser keeps as a number with a unit
    written = f"{unit.value:g}{unit.unit}" if isinstance(unit, WithUnit) else text(unit)
    match = POWER_UNIT.fullmatch(written)
    multiplier = Decimal(match[1]) if match else None
    if multiplier not in POWER_MULTIPLIERS:
        raise LibertyError(f"Liberty {path} has leakage_power_unit {written!r}, not 1, 10 or 100 mW, uW, nW or pW")
    return multiplier * POWER_PREFIXES[match[2]]


def leakages(library, group, path):
    """The leakage_power groups of a cell, in file order, each with its when and its value in pW."""
    scale = power_scale(library, path)
    name = text(group.args[0]) if group.args else ""
    found = []
    for k, leakage in enumerate(group.get_groups("leakage_power")):
        where = f"Liberty {path} cell {name} leakage_power {k}"
        value = single(leakage, "value", where)
        if value is None:
            raise LibertyError(f"{where} has no value")
        value = numbers(value, f"{where} value")
        if len(value) != 1:
            raise LibertyError(f"{where} value holds {len(value)} numbers, not one")
        when = single(leakage, "when", where)
        found.append(Leakage(None if when is None else str(text(when)), float(value[0] * scale)))
    return found


# Boolean expressions

def tokens(expression, where):
    found, position = [], 0
    while expression[position:].strip():
        match = TOKEN.match(expression, position)
        if not match:
            stray = expression[position:].lstrip()[0]
            raise LibertyError(f"{where}: {stray!r} at character {expression.index(stray, position)} "
                               "is no name, 1, 0 or operator")
        kind = match.lastgroup
        found.append((match[kind] if kind == "symbol" else kind, match[kind], match.start(kind)))
        position = match.end()
    return found


class Expression:
    """A recursive descent over the tokens: inversion first, then ^, then & and *, then | and +."""

    def __init__(self, expression, levels):
        self.where = f"expression {expression!r}"
        self.levels = levels
        self.tokens = tokens(expression, self.where)
        self.next = 0

    def peek(self):
        return self.tokens[self.next][0] if self.next < len(self.tokens) else None

    def unexpected(self):
        if self.next >= len(self.tokens):
            return LibertyError(f"{self.where} ends where an operand should follow")
        kind, written, position = self.tokens[self.next]
        if kind in OPERANDS and self.next > 0:
            return LibertyError(f"{self.where}: {written!r} at character {position} follows an operand with no operator; "
                                "two operands side by side are not read as AND here, write &")
        return LibertyError(f"{self.where}: {written!r} at character {position} is out of place")

    def value(self):
        if not self.tokens:
            raise LibertyError(f"{self.where} is empty")
        result = self.either()
        if self.next != len(self.tokens):
            raise self.unexpected()
        return result

    def operation(self, operators, operand, combine):
        # Parse every operand, since a short cut would leave the rest of the text unchecked
        result = operand()
        while self.peek() in operators:
            self.next += 1
            result = combine(result, operand())
        return result

    def either(self):
        return self.operation(("|", "+"), self.both, lambda left, right: left or right)

    def both(self):
        return self.operation(("&", "*"), self.differ, lambda left, right: left and right)

    def differ(self):
        return self.operation(("^",), self.inverted, lambda left, right: left != right)

    def inverted(self):
        if self.peek() == "!":
            self.next += 1
            return not self.inverted()
        result = self.operand()
        while self.peek() == "'":
            self.next += 1
            result = not result
        return result

    def operand(self):
        kind = self.peek()
        if kind == "(":
            self.next += 1
            result = self.either()
            if self.peek() != ")":
                if self.next >= len(self.tokens):
                    raise LibertyError(f"{self.where} leaves a parenthesis open")
                raise self.unexpected()
            self.next += 1
            return result
        if kind not in ("name", "number"):
            raise self.unexpected()
        _, written, position = self.tokens[self.next]
        self.next += 1
        if kind == "number":
            if written not in ("0", "1"):
                raise LibertyError(f"{self.where}: {written!r} at character {position} is no constant 1 or 0")
            return written == "1"
        if written not in self.levels:
            raise LibertyError(f"{self.where} names {written}, which has no level here "
                               f"(levels of {', '.join(self.levels) or 'no pin'})")
        return bool(self.levels[written])


def evaluate(expression, levels):
    """The value of a Liberty boolean expression, such as a when condition, at levels {pin: 0 or 1}."""
    for name, level in levels.items():
        if level not in (0, 1):
            raise LibertyError(f"pin {name} has level {level!r}, not 0 or 1")
    return Expression(str(expression), levels).value()


# Cells of a large file

CELL_START = re.compile(r'^[ \t]*cell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{', re.MULTILINE)
BRACE = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.DOTALL)


def closing(content, start, path, name):
    """The position of the brace that closes the group whose opening brace is at start."""
    depth = 0
    for match in BRACE.finditer(content, start):
        if match[0] == "{":
            depth += 1
        elif match[0] == "}":
            depth -= 1
            if depth == 0:
                return match.start()
    raise LibertyError(f"Liberty {path} cannot be parsed (cell {name} is never closed)")


def read_cells(path, names):
    """The library group of a Liberty file with only the named cells, for a kit's file of hundreds of cells.

    Only the text before the first cell and the named cells' own text are parsed, so a fault elsewhere in
    the file goes unseen. A named cell that the file holds twice comes out twice.
    """
    try:
        content = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty {path} cannot be read ({error})") from None

    # Cut out the header and the named cells
    starts = list(CELL_START.finditer(content))
    pieces = [content[:starts[0].start()]] if starts else [content]
    for match in starts:
        if match[1] in names:
            pieces.append(content[match.start():closing(content, match.end() - 1, path, match[1]) + 1])
    if starts:
        pieces.append("}\n")

    try:
        library = parse_liberty("\n".join(pieces))
    except LibertyParserError as error:
        raise LibertyError(f"Liberty {path} cannot be parsed ({error})") from None
    if library.group_name != "library":
        raise LibertyError(f"Liberty {path} holds a {library.group_name} group, not a library")
    return library


# Lookup tables

@dataclass(frozen=True)
class Table:
    """A table over index_1 and index_2, values[k][j] at first[k] and second[j]."""
    first: tuple
    second: tuple
    values: tuple


def table(group, where):
    """A two-index table from its own index_1, index_2 and values, as floats."""
    indexes = []
    for key in ("index_1", "index_2"):
        index = single(group, key, where)
        if index is None:
            raise LibertyError(f"{where} gives no {key}")
        index = [float(number) for number in numbers(index, f"{where} {key}")]
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{where} {key} does not rise")
        indexes.append(tuple(index))
    values = single(group, "values", where)
    if values is None:
        raise LibertyError(f"{where} gives no values")
    found = rows(values, len(indexes[1]), f"{where} values")
    if len(found) != len(indexes[0]):
        raise LibertyError(f"{where} values holds {len(found)} rows, not the {len(indexes[0])} of index_1")
    return Table(indexes[0], indexes[1], tuple(tuple(float(value) for value in row) for row in found))
