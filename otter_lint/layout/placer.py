# Row placer

import dataclasses
import tomllib
from pathlib import Path

from . import primitives as p
from .primitives import nm

# Column index i counts half sites (x = 230 i nm): gates on the li1 pin tracks at odd i from 3,
# diffusion contacts on the site edges at even i from 2
HALF = 230
BREAK = "|"
EMPTY = "-"


class PlaceError(Exception):
    pass


@dataclasses.dataclass
class Column:
    """One gate column: the nfet and pfet under one poly line, and its poly contact."""
    index: int
    i: int
    net: str
    nfet: object
    pfet: object
    level: str = ""


@dataclasses.dataclass
class Contact:
    """A diffusion node on a contact column; contacted when other devices reach it."""
    i: int
    row: str
    net: str
    contacted: bool
    rail: bool


@dataclasses.dataclass
class Placement:
    cell: str
    sites: int
    width: int
    columns: list
    contacts: list
    shapes: list
    pins: dict
    rails: dict

    def x(self, i):
        return HALF * i


def read_recipe(path, cell):
    path = Path(path)
    if not path.exists():
        raise PlaceError(f"{cell}: no recipe at {path}")
    try:
        recipe = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlaceError(f"{cell}: recipe {path.name} is not TOML: {error}") from None
    if recipe.get("cell") != cell:
        raise PlaceError(f"{cell}: recipe {path.name} is for {recipe.get('cell')!r}")
    for key in ("nfet", "pfet"):
        if not isinstance(recipe.get(key), list):
            raise PlaceError(f"{cell}: recipe {path.name} has no list '{key}'")
    if len(recipe["nfet"]) != len(recipe["pfet"]):
        raise PlaceError(f"{cell}: recipe rows differ in length ({len(recipe['nfet'])} nfet, {len(recipe['pfet'])} pfet columns)")
    known = {"cell", "kind", "nfet", "pfet", "pins", "first_level"}
    if unknown := set(recipe) - known:
        raise PlaceError(f"{cell}: recipe {path.name} has unknown keys {sorted(unknown)}")
    return recipe


def _walk(devices, start, first_left):
    """Nodes along one island from column start, with the first device's left node given; None if it breaks."""
    nodes, current = {start: first_left}, first_left
    for k in range(start, len(devices)):
        device = devices[k]
        if device == BREAK:
            break
        if device == EMPTY:
            nodes[k + 1] = current
            continue
        if current not in (device.drain, device.source):
            return None, k
        current = device.source if device.drain == current else device.drain
        nodes[k + 1] = current
    return nodes, None


def _chain(cell, row, names, schematic, rail):
    """Orient each device of one row so that neighbours share a node; give the node between columns."""
    devices = []
    for name in names:
        if name in (BREAK, EMPTY):
            devices.append(name)
            continue
        if name not in schematic.devices:
            raise PlaceError(f"{cell}: recipe names device {name}, which is not in the schematic")
        device = schematic.devices[name]
        if device.kind != row:
            raise PlaceError(f"{cell}: device {name} is in the {row}fet row of the recipe but is a {device.kind}fet")
        devices.append(device)

    # Try both ends of the first device of each island
    nodes = [None] * (len(devices) + 1)
    k = 0
    while k < len(devices):
        if devices[k] == BREAK:
            k += 1
            continue
        if devices[k] == EMPTY:
            raise PlaceError(f"{cell}: the {row}fet row starts a diffusion with an empty column ({k})")
        first = devices[k]
        walked, failed = _walk(devices, k, first.drain)
        if walked is None:
            walked, failed = _walk(devices, k, first.source)
        if walked is None:
            raise PlaceError(f"{cell}: {devices[failed].name} shares no node with its left neighbour in the {row}fet row")
        for key, node in walked.items():
            nodes[key] = node
        k = max(walked) + 1 if max(walked) > k else k + 1
        while k < len(devices) and devices[k] == BREAK:
            k += 1
    return devices, nodes


def _contacted(row_devices, all_devices, net, ports, rail):
    """A node needs a contact unless it only joins the two devices that abut on it."""
    if net == rail or net in ports:
        return True
    touching = [d for d in all_devices if net in (d.drain, d.source)]
    gated = [d for d in all_devices if d.gate == net]
    return not (len(touching) == 2 and not gated and all(d in row_devices for d in touching))


def place(template, schematic, recipe):
    t, cell = template, schematic.cell
    for name in recipe["nfet"] + recipe["pfet"]:
        if name not in (BREAK, EMPTY) and name not in schematic.devices:
            raise PlaceError(f"{cell}: recipe names device {name}, which is not in the schematic")
    missing = set(schematic.devices) - set(recipe["nfet"]) - set(recipe["pfet"])
    if missing:
        raise PlaceError(f"{cell}: the recipe places no column for {', '.join(sorted(missing))}")
    named = [n for n in recipe["nfet"] + recipe["pfet"] if n not in (BREAK, EMPTY)]
    if len(named) != len(set(named)):
        raise PlaceError(f"{cell}: the recipe places a device twice")
    for k, (a, b) in enumerate(zip(recipe["nfet"], recipe["pfet"])):
        if BREAK in (a, b) and not {a, b} <= {BREAK, EMPTY}:
            raise PlaceError(f"{cell}: a diffusion break in one row needs a break or an empty column in the other (column {k})")

    # Orient the rows
    ndevices, nnodes = _chain(cell, "n", recipe["nfet"], schematic, "VGND")
    pdevices, pnodes = _chain(cell, "p", recipe["pfet"], schematic, "VPWR")
    all_devices = list(schematic.devices.values())

    # Columns: a break takes two gate columns with no gate
    columns, i = [], 3
    positions = []
    for k, (nd, pd) in enumerate(zip(ndevices, pdevices)):
        if BREAK in (nd, pd):
            positions.append(("break", i))
            i += 4
            continue
        if nd == EMPTY and pd == EMPTY:
            positions.append(("space", i))
            i += 2
            continue
        gate_n = nd.gate if nd not in (EMPTY,) else None
        gate_p = pd.gate if pd not in (EMPTY,) else None
        if gate_n and gate_p and gate_n != gate_p:
            raise PlaceError(f"{cell}: column {k} joins gates {gate_n} ({nd.name}) and {gate_p} ({pd.name}) on one poly line")
        if not gate_n and not gate_p:
            raise PlaceError(f"{cell}: column {k} has no device")
        columns.append(Column(k, i, gate_n or gate_p, nd if nd != EMPTY else None, pd if pd != EMPTY else None))
        positions.append(("gate", i))
        i += 2
    sites = (i + 1) // 2
    width = sites * 2 * HALF

    # Poly contact levels alternate, since two pads side by side break poly.2
    first = recipe.get("first_level", "L")
    if first not in ("L", "H"):
        raise PlaceError(f"{cell}: first_level is L or H")
    level, previous_i = first, None
    for column in columns:
        if previous_i is not None and column.i - previous_i == 2:
            level = "H" if level == "L" else "L"
        column.level = level
        previous_i = column.i

    # Contacts on each side of every gate
    contacts = {}
    ports = set(schematic.ports)
    for row, devices, nodes, rail in (("n", ndevices, nnodes, "VGND"), ("p", pdevices, pnodes, "VPWR")):
        row_devices = [d for d in devices if d not in (BREAK, EMPTY)]
        for k, (kind, i) in enumerate(positions):
            if kind == "break" or devices[k] == EMPTY:
                continue
            for side, node in ((i - 1, nodes[k]), (i + 1, nodes[k + 1])):
                key = (side, row)
                wanted = _contacted(row_devices, all_devices, node, ports, rail)
                if key in contacts:
                    contacts[key].contacted |= wanted
                else:
                    contacts[key] = Contact(side, row, node, wanted, node == rail)

    # A node that spans empty columns is one stretch of diffusion, so it keeps one contact
    for row, devices in (("n", ndevices), ("p", pdevices)):
        gates = {i for k, (kind, i) in enumerate(positions) if devices[k] not in (BREAK, EMPTY)}
        found = sorted((contact for (side, r), contact in contacts.items() if r == row and contact.contacted), key=lambda c: c.i)
        for a, b in zip(found, found[1:]):
            if a.net == b.net and not a.rail and not any(a.i < i < b.i for i in gates):
                b.contacted = False

    shapes = _draw(t, cell, columns, contacts.values(), positions, recipe, width, ndevices, pdevices)
    pins = _pins(cell, columns, schematic, recipe)
    return Placement(cell, sites, width, columns, sorted(contacts.values(), key=lambda c: (c.row, c.i)), shapes, pins,
                     {"n": "VGND", "p": "VPWR"})


def _pins(cell, columns, schematic, recipe):
    """Signal ports reach the block router through a poly contact pad on a pin track."""
    chosen = recipe.get("pins", {})
    pins = {}
    for port in schematic.ports:
        if port in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        candidates = [column for column in columns if column.net == port]
        if port in chosen:
            candidates = [column for column in columns if column.index == chosen[port]]
            if not candidates or candidates[0].net != port:
                raise PlaceError(f"{cell}: pin {port} is given column {chosen[port]}, which is not gated by {port}")
        if not candidates:
            raise PlaceError(f"{cell}: port {port} gates no column, so it has no pin on a pin track")
        pins[port] = candidates
    return pins


def _draw(t, cell, columns, contacts, positions, recipe, width, ndevices, pdevices):
    """Every fixed shape of the cell: diffusion, poly, contacts, rails, wells, implants and markers."""
    shapes = []
    rows = t.rows
    bottom = {"n": nm(rows.ndiff_bottom), "p": nm(rows.pdiff_bottom)}
    top = {"n": nm(rows.ndiff_top), "p": nm(rows.pdiff_top)}
    contact_y = {"n": nm(rows.ncontact_y), "p": nm(rows.pcontact_y)}
    level_y = {"L": nm(rows.poly_low_y), "H": nm(rows.poly_high_y)}
    height = nm(t.site.height)
    length = nm(t.device.length)
    endcap = 130

    # Diffusion islands, which run on through empty columns
    for row, devices in (("n", ndevices), ("p", pdevices)):
        start = end = None
        for k, (kind, i) in enumerate(positions):
            if devices[k] == BREAK:
                if start is not None:
                    shapes += p.diffusion(HALF * start - 145, HALF * end + 145, bottom[row], top[row])
                start = None
            elif devices[k] == EMPTY:
                if start is not None:
                    end = i + (3 if kind == "break" else 1)
            else:
                start = i - 1 if start is None else start
                end = i + 1
        if start is not None:
            shapes += p.diffusion(HALF * start - 145, HALF * end + 145, bottom[row], top[row])

    # Gates and poly contacts
    for column in columns:
        x, y = HALF * column.i, level_y[column.level]
        pad_bottom, pad_top = y - 165, y + 165
        low = bottom["n"] - endcap if column.nfet else pad_bottom
        high = top["p"] + endcap if column.pfet else pad_top
        shapes += p.gate(x, length, low, high, column.net)
        shapes += p.poly_contact(x, y, column.net)

    # Diffusion contacts, and straps to the rails
    for contact in contacts:
        if not contact.contacted:
            continue
        x, y = HALF * contact.i, contact_y[contact.row]
        shapes += p.diff_contact(x, y, contact.net)
        if contact.rail:
            rail_y = 0 if contact.row == "n" else height
            shapes.append(("li1", p.rect(x - 85, rail_y - 85 if contact.row == "n" else y - 165,
                                         x + 85, y + 165 if contact.row == "n" else rail_y + 85), contact.net))
            shapes.append(("mcon", p.box(x, rail_y, 85, 85), contact.net))

    shapes += frame(t, width, npc=True)
    return shapes


def frame(t, width, npc=True, implants=True):
    """Rails, wells, implants, hvtp, npc and the cell markers, each across the whole width."""
    height = nm(t.site.height)
    rail = nm(t.rails.met1_width) // 2
    well = nm(t.wells.nwell_bottom)
    overhang = nm(t.wells.nwell_overhang)
    implant = nm(t.wells.implant_overhang)
    shapes = [
        ("met1", (0, -rail, width, rail), "VGND"),
        ("met1", (0, height - rail, width, height + rail), "VPWR"),
        ("nwell", (-overhang, well, width + overhang, height + overhang), "VPB"),
        ("hvtp", (0, nm(t.wells.hvtp_bottom), width, height), None),
        ("areaid_sc", (0, 0, width, height), None),
        ("prboundary", (0, 0, width, height), None),
    ]
    if implants:
        shapes += [("nsdm", (0, -implant, width, nm(t.wells.nsdm_top)), None),
                   ("psdm", (0, nm(t.wells.psdm_bottom), width, height + implant), None)]
    if npc:
        shapes.append(("npc", (0, nm(t.wells.npc_bottom), width, nm(t.wells.npc_top)), None))
    return shapes
