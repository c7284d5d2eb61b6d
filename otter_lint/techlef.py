# Technology LEF layer rules

import dataclasses
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path


class TechLefError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Layer:
    """The rules of one LAYER of a technology LEF, in um as exact decimals; None where the LEF gives none."""
    name: str
    path: Path
    line: int
    type: str = None
    direction: str = None
    pitch: tuple = None
    offset: tuple = None
    width: Decimal = None
    spacing: tuple = None
    area: Decimal = None
    below: tuple = None
    above: tuple = None

    def need(self, field):
        """A rule that the caller can't go without; a LEF that lacks it is refused."""
        value = getattr(self, field)
        if value is None:
            raise TechLefError(f"{self.path}:{self.line}: LAYER {self.name} has no {field.upper()}")
        return value

    def least_spacing(self):
        """Spacing between two narrow shapes: the first WIDTH row of the table, at the shortest run."""
        return self.need("spacing")[0][1]

    def wide_from(self):
        """Width from which a wider spacing applies, or None when the layer has one spacing."""
        table = self.need("spacing")
        return table[1][0] if len(table) > 1 else None

    def track(self, axis):
        """Pitch and offset of the layer's tracks across one axis (0 for x, 1 for y)."""
        pitch, offset = self.need("pitch"), self.need("offset")
        return pitch[axis if len(pitch) > 1 else 0], offset[axis if len(offset) > 1 else 0]


def tokens(path, kind="tech LEF"):
    """Words of a LEF file with their line numbers, comments and strings aside."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TechLefError(f"{kind} {path} does not exist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TechLefError(f"{kind} {path} cannot be read ({error})") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r'"[^"]*"', '""', line).split("#", 1)[0]
        found += [(word, number) for word in line.split()]

    # Drop property definitions, whose LAYER and MACRO statements define neither
    kept, k = [], 0
    while k < len(found):
        if found[k][0] != "PROPERTYDEFINITIONS":
            kept.append(found[k])
            k += 1
            continue
        end = next((j for j in range(k + 1, len(found) - 1)
                    if found[j][0] == "END" and found[j + 1][0] == "PROPERTYDEFINITIONS"), None)
        if end is None:
            raise TechLefError(f"{kind} {path}:{found[k][1]}: PROPERTYDEFINITIONS has no END PROPERTYDEFINITIONS")
        k = end + 2
    return kept


def _numbers(path, layer, statement, words, count):
    """Exactly count positive numbers, or refuse the statement."""
    try:
        values = tuple(Decimal(word) for word in words)
        if len(values) not in count or not all(value.is_finite() and value >= 0 for value in values):
            raise InvalidOperation
    except InvalidOperation:
        raise TechLefError(f"{path}:{statement[0][1]}: cannot parse LAYER {layer} "
                           f"{' '.join(word for word, _ in statement)}") from None
    return values


def _spacing_table(path, layer, statement):
    """SPACINGTABLE PARALLELRUNLENGTH l1 .. WIDTH w s1 .. ; as ((w, s at the first run length), ...)."""
    words = [word for word, _ in statement]
    if len(words) < 3 or words[1] != "PARALLELRUNLENGTH" or "WIDTH" not in words:
        raise TechLefError(f"{path}:{statement[0][1]}: cannot parse LAYER {layer} SPACINGTABLE: {' '.join(words)}")
    first = words.index("WIDTH")
    runs = _numbers(path, layer, statement, words[2:first], range(1, 100))
    rows = []
    for start in [k for k, word in enumerate(words) if word == "WIDTH"]:
        row = _numbers(path, layer, statement, words[start + 1:start + 2 + len(runs)], {len(runs) + 1})
        rows.append((row[0], row[1]))
    if rows[0][0] != 0 or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise TechLefError(f"{path}:{statement[0][1]}: LAYER {layer} SPACINGTABLE widths must start at 0 and rise")
    return tuple(rows)


def read(path):
    """{name: Layer} for every LAYER of a technology LEF; a garbled rule that is read raises TechLefError."""
    path = Path(path)
    entries = tokens(path)
    layers = {}
    k = 0
    while k < len(entries):
        # Step over a LAYER statement inside a VIA, which ends at once
        if entries[k][0] != "LAYER" or k + 2 >= len(entries) or entries[k + 2][0] == ";":
            k += 1
            continue
        name, line = entries[k + 1]
        end = next((j for j in range(k + 2, len(entries) - 1) if entries[j][0] == "END" and entries[j + 1][0] == name), None)
        if end is None:
            raise TechLefError(f"{path}:{line}: LAYER {name} has no END {name}")

        # Split the body into statements at each ';'
        statements, current = [], []
        for word, number in entries[k + 2:end]:
            if word == ";":
                statements.append(current)
                current = []
            elif word.endswith(";"):
                current.append((word[:-1], number))
                statements.append(current)
                current = []
            else:
                current.append((word, number))
        if current:
            raise TechLefError(f"{path}:{current[0][1]}: LAYER {name} has a statement with no ';'")

        # Read the rules that the layout and the checks use
        rules = {}
        for statement in statements:
            words = [word for word, _ in statement]
            key = words[0] if words else ""
            if key in ("TYPE", "DIRECTION") and len(words) == 2:
                rules[key.lower()] = words[1]
            elif key in ("PITCH", "OFFSET"):
                rules[key.lower()] = _numbers(path, name, statement, words[1:], {1, 2})
            elif key in ("WIDTH", "AREA"):
                rules[key.lower()] = _numbers(path, name, statement, words[1:], {1})[0]
            elif key == "SPACING" and len(words) == 2:
                rules["spacing"] = ((Decimal(0), _numbers(path, name, statement, words[1:], {1})[0]),) \
                    if "spacing" not in rules else rules["spacing"]
            elif key == "SPACINGTABLE":
                rules["spacing"] = _spacing_table(path, name, statement)
            elif key == "ENCLOSURE" and len(words) == 4 and words[1] in ("BELOW", "ABOVE"):
                rules[words[1].lower()] = _numbers(path, name, statement, words[2:], {2})
        if name in layers:
            raise TechLefError(f"{path}:{line}: LAYER {name} is defined twice")
        layers[name] = Layer(name, path, line, **rules)
        k = end + 2
    if not layers:
        raise TechLefError(f"tech LEF {path} holds no LAYER")
    return layers


def layer(layers, name, path=None):
    """One layer, which must be in the LEF."""
    try:
        return layers[name]
    except KeyError:
        raise TechLefError(f"tech LEF {path or 'given'} has no LAYER {name}") from None


@dataclasses.dataclass(frozen=True)
class Via:
    """A fixed VIA of a technology LEF: its rectangles by layer, in um around the via's origin."""
    name: str
    path: Path
    line: int
    default: bool
    rects: dict

    def layers(self):
        return set(self.rects)


def vias(path):
    """[Via] for every fixed VIA of a technology LEF, in the file's order; a garbled one raises TechLefError."""
    path = Path(path)
    entries = tokens(path)
    found = []
    k = 0
    while k < len(entries):
        if entries[k][0] != "VIA" or k + 1 >= len(entries):
            k += 1
            continue
        name, line = entries[k + 1]
        end = next((j for j in range(k + 2, len(entries) - 1) if entries[j][0] == "END" and entries[j + 1][0] == name), None)
        if end is None:
            raise TechLefError(f"{path}:{line}: VIA {name} has no END {name}")

        # Read the header and each LAYER with its RECTs
        body = [(word.rstrip(";"), number) for word, number in entries[k + 2:end]]
        words = [word for word, _ in body]
        default = bool(words) and words[0] == "DEFAULT"
        rects, layer, j = {}, None, 1 if default else 0
        while j < len(body):
            word, number = body[j]
            if word == "":
                j += 1
            elif word == "LAYER" and j + 1 < len(body):
                layer = body[j + 1][0]
                rects.setdefault(layer, [])
                j += 2
            elif word == "RECT" and layer is not None:
                values = [value for value, _ in body[j + 1:j + 5]]
                try:
                    box = tuple(Decimal(value) for value in values)
                    if len(box) != 4 or not all(value.is_finite() for value in box) or box[0] >= box[2] or box[1] >= box[3]:
                        raise InvalidOperation
                except InvalidOperation:
                    raise TechLefError(f"{path}:{number}: cannot parse VIA {name} RECT {' '.join(values)}") from None
                rects[layer].append(box)
                j += 5
            else:
                raise TechLefError(f"{path}:{number}: VIA {name} has {word}, which the reader does not take")
        if not rects or any(not boxes for boxes in rects.values()):
            raise TechLefError(f"{path}:{line}: VIA {name} has a LAYER with no RECT")
        found.append(Via(name, path, line, default, {layer: tuple(boxes) for layer, boxes in rects.items()}))
        k = end + 2
    return found
