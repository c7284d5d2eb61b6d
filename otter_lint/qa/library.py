# Libraries for the QA checks

import dataclasses
import re
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as kdb

from .. import kit, techlef
from .. import template as templates

OWN = "otter_ncl"

# Tap cell of each kit library, the one that OpenROAD's sky130hd platform places
KIT_TAPS = {"sky130_fd_sc_hd": "sky130_fd_sc_hd__tapvpwrvgnd_1"}

# Read LEF at 0.001 nm, 5,000 steps to the 5 nm grid. KLayout's own unit of
# 1 nm would round an off-grid value onto the grid.
LEF_DBU = 1e-6

# Key of the shape property that holds a LEF pin's name
PIN_PROPERTY = 1
SUPPLY_USES = ("POWER", "GROUND")

# A macro's SITE reference ends at once or goes on with its origin; a SITE definition goes on with a keyword
SITE_REFERENCE = re.compile(r";|[-+]?[\d.]+")


class QAError(Exception):
    """A check could not run: a missing or garbled input, or an unknown kit or library."""


@dataclasses.dataclass
class Site:
    name: str
    width: Decimal
    height: Decimal
    path: Path
    line: int


@dataclasses.dataclass
class Macro:
    name: str
    lef: Path
    layout: kdb.Layout
    uses: dict = dataclasses.field(default_factory=dict)

    def supplies(self):
        """Pins that the LEF marks USE POWER or USE GROUND."""
        return sorted(pin for pin, use in self.uses.items() if use in SUPPLY_USES)

    def pin_names(self):
        """Names of the pins that own a shape in KLayout's reading of the LEF."""
        layout, names = self.layout, set()
        for index in layout.layer_indexes():
            for shape in self.cell.shapes(index).each():
                if shape.prop_id:
                    name = dict(layout.properties(shape.prop_id)).get(PIN_PROPERTY)
                    if name is not None:
                        names.add(name)
        return names

    @property
    def cell(self):
        return self.layout.cell(self.name)

    def outline(self):
        """The SIZE box, placed by ORIGIN, in um."""
        index = self.layout.find_layer(kdb.LayerInfo("OUTLINE"))
        boxes = [] if index is None else [shape.box for shape in self.cell.shapes(index).each() if shape.is_box()]
        if len(boxes) != 1 or boxes[0].width() <= 0 or boxes[0].height() <= 0:
            raise QAError(f"{self.lef}: macro {self.name} has no SIZE")
        return boxes[0].to_dtype(self.layout.dbu)


@dataclasses.dataclass
class Library:
    name: str
    kit: str
    tech_lef: Path
    grid: float
    sites: list
    macros: dict
    gds: dict
    tap: str
    template: object
    row: float
    band: tuple = None
    drc_deck: Path = None

    @property
    def cells(self):
        return list(self.macros)

    def layout(self, cell):
        """The GDS layout that holds a cell."""
        try:
            return self.gds[cell]
        except KeyError:
            raise QAError(f"no GDS holds cell {cell}") from None

    def layer(self, name):
        return getattr(self.template.layers, name)


def read_lef(path, cells=None):
    """Macros of one LEF file, read by KLayout at LEF_DBU; cells names those that must be in it."""
    path = Path(path)
    if not path.is_file():
        raise QAError(f"LEF {path} does not exist")
    options = kdb.LoadLayoutOptions()
    options.lefdef_config.dbu = LEF_DBU
    options.lefdef_config.produce_cell_outlines = True
    options.lefdef_config.pin_property_name = PIN_PROPERTY
    layout = kdb.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise QAError(f"LEF {path} cannot be read: {_first_line(error)}") from None
    names = [cell.name for cell in layout.each_cell() if cell.is_top()]
    if not names:
        raise QAError(f"LEF {path} holds no MACRO")
    missing = [cell for cell in (cells or []) if layout.cell(cell) is None]
    if missing:
        raise QAError(f"LEF {path} holds no MACRO {', '.join(missing)}")
    uses = read_pin_uses(path)
    unread = [name for name in names if name not in uses]
    if unread:
        raise QAError(f"LEF {path}: the text holds no MACRO {', '.join(unread[:5])}, which KLayout read")
    return {name: Macro(name, path, layout, uses[name]) for name in sorted(names)}


def _lef_tokens(path):
    """Words of a LEF file with their line numbers, comments and strings aside."""
    try:
        return techlef.tokens(path, "LEF")
    except techlef.TechLefError as error:
        raise QAError(str(error)) from None


def read_pin_uses(path):
    """{macro: {pin: USE}} from a LEF's text, SIGNAL where a pin gives no USE.

    KLayout's LEF reader keeps pin names but not their USE, which tells a supply pin from a signal.
    """
    tokens = _lef_tokens(path)
    found, macro, pin = {}, None, None
    for k, (word, number) in enumerate(tokens):
        following = tokens[k + 1][0] if k + 1 < len(tokens) else None
        if word == "MACRO" and macro is None and following:
            macro = following
            found[macro] = {}
        elif word == "PIN" and macro is not None and pin is None and following:
            pin = following
            found[macro][pin] = "SIGNAL"
        elif word == "USE" and pin is not None and following:
            found[macro][pin] = following.rstrip(";")
        elif word == "END" and following is not None and following in (pin, macro):
            if following == pin:
                pin = None
            elif pin is None:
                macro = None
    if macro is not None:
        raise QAError(f"LEF {path}: MACRO {macro} has no END {macro}")
    return found


def read_gds(path, cells):
    """One GDS file, which must hold every cell named."""
    path = Path(path)
    if not path.is_file():
        raise QAError(f"GDS {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise QAError(f"GDS {path} cannot be read: {_first_line(error)}") from None
    missing = [cell for cell in cells if layout.cell(cell) is None]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise QAError(f"GDS {path} holds no cell {shown}")
    return layout


def read_sites(path):
    """Every SITE definition of a LEF file, its SIZE read exactly from the text.

    KLayout's LEF reader keeps no SITE statement, so this is the one part of a LEF that is read here.
    """
    path = Path(path)
    tokens = _lef_tokens(path)
    sites = []
    k = 0
    while k < len(tokens):
        word, number = tokens[k]
        if word != "SITE" or k + 2 >= len(tokens) or SITE_REFERENCE.fullmatch(tokens[k + 2][0]):
            k += 1
            continue

        # Read one definition up to END name
        name = tokens[k + 1][0]
        end = next((j for j in range(k + 2, len(tokens) - 1) if tokens[j][0] == "END" and tokens[j + 1][0] == name), None)
        if end is None:
            raise QAError(f"{path}:{number}: SITE {name} has no END {name}")
        body = tokens[k + 2:end]
        sizes = [j for j, (word, _) in enumerate(body) if word == "SIZE"]
        if len(sizes) != 1:
            raise QAError(f"{path}:{number}: SITE {name} has {len(sizes)} SIZE statements, not one")
        statement = [word for word, _ in body[sizes[0]:sizes[0] + 5]]
        size_line = body[sizes[0]][1]
        try:
            if len(statement) != 5 or statement[2] != "BY" or statement[4] != ";":
                raise InvalidOperation
            width, height = Decimal(statement[1]), Decimal(statement[3])
            if not (width.is_finite() and height.is_finite() and width > 0 and height > 0):
                raise InvalidOperation
        except InvalidOperation:
            raise QAError(f"{path}:{size_line}: cannot parse the SIZE of SITE {name}: {' '.join(statement)}") from None
        sites.append(Site(name, width, height, path, size_line))
        k = end + 2
    return sites


def _first_line(error):
    return str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__


def open_library(name=OWN, kit_name=None, build="build", library="library", tap=None):
    """Load a library's LEF, GDS, sites and tech LEF; anything missing or garbled raises QAError."""
    try:
        template = templates.load(Path(library, "template.toml"))
    except templates.TemplateError as error:
        raise QAError(str(error)) from None
    kit_name = kit_name or template.kit.pdk
    try:
        kit_root = kit.check_kit(kit_name)
    except kit.KitError as error:
        raise QAError(str(error)) from None
    if name == OWN:
        loaded = _own(template, kit_name, Path(build), Path(library), tap)
    else:
        loaded = _kit_library(template, kit_name, kit_root, name, tap)

    # Refuse a tap cell that is no cell of the library, whose ties would then never be checked
    if loaded.tap not in loaded.macros:
        raise QAError(f"tap cell {loaded.tap} is not a MACRO of {loaded.name}")
    return loaded


def _grid(path):
    try:
        return kit.manufacturing_grid(path)
    except kit.KitError as error:
        raise QAError(str(error)) from None


def _drc_deck(template):
    try:
        return kit.drc_deck(template)
    except kit.KitError as error:
        raise QAError(str(error)) from None


def _own(template, kit_name, build, library, tap):
    from ..layout.build import cell_folders

    cells = sorted(cell_folders(library))
    if not cells:
        raise QAError(f"no recipe under {library}/cells, so {OWN} has no cell")
    if kit_name != template.kit.pdk:
        raise QAError(f"{OWN} is drawn for kit {template.kit.pdk}, not {kit_name}")
    try:
        tech_lef = kit.tech_lef(template)
    except kit.KitError as error:
        raise QAError(str(error)) from None
    grid = _grid(tech_lef)
    macros, gds = {}, {}
    for cell in cells:
        macros.update(read_lef(build / "lef" / f"{cell}.lef", [cell]))
        gds[cell] = read_gds(build / "gds" / f"{cell}.gds", [cell])
    sites = read_sites(build / "lef" / f"{OWN}_sites.lef")
    if not sites:
        raise QAError(f"LEF {build / 'lef' / f'{OWN}_sites.lef'} holds no SITE")

    # Take one row's band from the template, up to the nwell overhang past the top edge
    row = template.site.height
    band = (template.wells.nwell_bottom, row + template.wells.nwell_overhang)
    return Library(OWN, kit_name, tech_lef, grid, sites, macros, gds, tap or template.taps.cell, template, row, band,
                   _drc_deck(template))


def _kit_library(template, kit_name, kit_root, name, tap):
    root = kit_root / "libs.ref" / name
    if not re.fullmatch(r"[\w.-]+", name or "") or not root.is_dir():
        held = sorted(entry.name for entry in (kit_root / "libs.ref").iterdir() if entry.is_dir()) \
            if (kit_root / "libs.ref").is_dir() else []
        raise QAError(f"library '{name}' is not {OWN} and not in {kit_root / 'libs.ref'}, which holds: {', '.join(held) or 'none'}")
    tech_lef = root / "techlef" / f"{name}__nom.tlef"
    if not tech_lef.is_file():
        raise QAError(f"tech LEF {tech_lef} does not exist")
    grid = _grid(tech_lef)
    macros = read_lef(root / "lef" / f"{name}.lef")
    layout = read_gds(root / "gds" / f"{name}.gds", list(macros))
    sites = read_sites(tech_lef)
    if not sites:
        raise QAError(f"tech LEF {tech_lef} holds no SITE")
    tap = tap or KIT_TAPS.get(name)
    if tap is None:
        raise QAError(f"no tap cell is known for {name}; name one with --tap")
    if tap not in macros:
        raise QAError(f"tap cell {tap} is not a MACRO of {name}")
    row = macros[tap].outline().height()
    return Library(name, kit_name, tech_lef, grid, sites, macros, {cell: layout for cell in macros}, tap, template, row,
                   drc_deck=_drc_deck(template))
