# LEF writer

SUPPLIES = {"VPWR": ("INOUT", "POWER"), "VGND": ("INOUT", "GROUND"), "VPB": ("INOUT", "POWER"), "VNB": ("INOUT", "GROUND")}


def _um(value):
    return f"{value / 1000:.3f}"


def _area(value):
    return f"{value / 1e6:.6f}"


def _rect(rect):
    return "RECT " + " ".join(_um(value) for value in rect) + " ;"


def site(template):
    """Both sites: the one-row otter7t and the two-row otter7t2."""
    lines = [
        f"# {template.site.name} and {template.double.name} sites, written by otter_lint.layout.lef",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
    ]
    for name, height in ((template.site.name, template.site.height), (template.double.name, template.double.height)):
        lines += [
            f"SITE {name}",
            "  CLASS CORE ;",
            "  SYMMETRY Y ;",
            f"  SIZE {template.site.width:.3f} BY {height:.3f} ;",
            f"END {name}",
        ]
    return "\n".join(lines + ["END LIBRARY", ""])


def macro(template, cell, width, ports, directions, pins, obstructions, cls="CORE", site=None, antennas=None):
    """A cell abstract. pins maps a port to [(layer, rect)]; obstructions is [(layer, rect)]; antennas maps a port
    to (keyword, area in nm2)."""
    site = template.site if site is None else site
    antennas = antennas or {}
    lines = [
        f"# {cell}, written by otter_lint.layout.lef",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell}",
        f"  CLASS {cls} ;",
        f"  FOREIGN {cell} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(width)} BY {site.height:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {site.name} ;",
    ]
    for port in ports:
        direction, use = SUPPLIES.get(port, (directions.get(port, "INPUT"), "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if port in antennas:
            keyword, area = antennas[port]
            lines.append(f"    {keyword} {_area(area)} ;")
        if port in ("VPB", "VNB"):
            lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines.append("    PORT")
        for layer in sorted({layer for layer, _ in pins[port]}, key=_order):
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(rect)}" for shape_layer, rect in sorted(pins[port]) if shape_layer == layer]
        lines += ["    END", f"  END {port}"]
    if obstructions:
        lines.append("  OBS")
        for layer in sorted({layer for layer, _ in obstructions}, key=_order):
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {_rect(rect)}" for shape_layer, rect in sorted(obstructions) if shape_layer == layer]
        lines.append("  END")
    lines += [f"END {cell}", "END LIBRARY", ""]
    return "\n".join(lines)


def _order(layer):
    return ["nwell", "pwell", "li1", "mcon", "met1"].index(layer)
