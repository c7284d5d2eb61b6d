# Row template loader tests

import re
import tomllib
from pathlib import Path

import pytest

from otter_lint.template import SCHEMA, STACKS, TemplateError, load, vertical_budget

REPOSITORY = Path(__file__).resolve().parents[1]
TEMPLATE = REPOSITORY / "library" / "template.toml"
STEP = 0.005


def number(value):
    return f"{round(value, 9):.9g}"


def replace_once(text, old, new):
    assert text.count(old) == 1, f"expected exactly one {old!r} in {TEMPLATE.name}"
    return text.replace(old, new)


def entry_line(lines, table, key):
    section = None
    for index, line in enumerate(lines):
        header = re.match(r"^\[(\w+)\]\s*$", line)
        if header:
            section = header.group(1)
        elif section == table and line.startswith(f"{key} = "):
            return index
    raise AssertionError(f"no line for {table}.{key} in {TEMPLATE.name}")


def replace_in_entry(text, table, key, old, new):
    lines = text.splitlines(keepends=True)
    index = entry_line(lines, table, key)
    lines[index] = replace_once(lines[index], old, new)
    return "".join(lines)


def set_field(text, table, key, field, value):
    lines = text.splitlines(keepends=True)
    index = entry_line(lines, table, key)
    lines[index], count = re.subn(rf"\b{field} = [^,}}]+", f"{field} = {value}", lines[index])
    assert count == 1, f"expected exactly one {field} in {table}.{key}"
    return "".join(lines)


def write(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


def expect_refusal(path, *fragments):
    with pytest.raises(TemplateError) as caught:
        load(path)
    message = str(caught.value)
    print(f"refused as expected: {message}")
    for fragment in fragments:
        assert fragment in message, f"{fragment!r} missing from: {message}"
    return message


def bounded_entries():
    document = tomllib.loads(TEMPLATE.read_text())
    for table in SCHEMA:
        for key, entry in document[table].items():
            if isinstance(entry, dict):
                yield table, key, entry


def past_each_limit():
    for table, key, entry in bounded_entries():
        if "min" in entry:
            yield pytest.param(table, key, entry["min"] - STEP, "is below its min", id=f"{table}.{key}-min")
        if "max" in entry:
            yield pytest.param(table, key, entry["max"] + STEP, "is above its max", id=f"{table}.{key}-max")
        if "exact" in entry:
            for sign, label in ((1, "above"), (-1, "below")):
                yield pytest.param(
                    table, key, entry["exact"] + sign * STEP, "differs from its exact",
                    id=f"{table}.{key}-exact-{label}",
                )


def at_each_limit():
    grid = tomllib.loads(TEMPLATE.read_text())["kit"]["grid"]["value"]
    for table, key, entry in bounded_entries():
        for bound in ("min", "max"):
            if bound in entry and round(entry[bound] / grid, 9) == round(entry[bound] / grid):
                yield pytest.param(table, key, entry[bound], id=f"{table}.{key}-{bound}")


@pytest.fixture
def text():
    return TEMPLATE.read_text()


# Real template

def test_real_template_loads():
    template = load(TEMPLATE)
    print(f"loaded {TEMPLATE.name}: site {template.site.name} {template.site.width} x {template.site.height}")

    assert template.site.name == "otter7t"
    assert template.site.width == 0.46
    assert template.site.height == 2.38
    assert template.rows.ndiff_top == 0.595
    assert template.rows.pdiff_bottom == 1.785
    assert template.layers.li1 == (67, 20)
    assert template.layers.met1 == (68, 20)
    assert template.taps.policy == "separate"
    assert template.kit.grid == 0.005
    assert template.kit.drc_deck == "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    assert template.rule("rows", "ndiff_top").startswith("li.3")
    assert template.bounds("rows", "poly_high_y") == {"max": 1.51}
    assert template.stack_cell == "otter_ncl__th23_1"
    assert template.stack[0] == ("endcap below the nfet row", 0.235, "poly.8 and poly.2")
    assert template.double.name == "otter7t2"
    assert template.double.height == 4.76
    assert template.double.max_sites == 12
    assert template.stacks["double_stack"][0] == "otter_ncl__th34w2_1"


def test_real_template_keys_match_schema():
    document = tomllib.loads(TEMPLATE.read_text())
    for table, keys in SCHEMA.items():
        assert set(document[table]) == set(keys), table
    assert set(document) == set(SCHEMA) | set(STACKS)


def test_stack_slack():
    total, slack = vertical_budget(load(TEMPLATE))
    print(f"stack {total} um, slack {slack} um")
    assert total == pytest.approx(2.258, abs=1e-9)
    assert slack == pytest.approx(0.122, abs=1e-9)


def test_double_stack_slack():
    total, slack = vertical_budget(load(TEMPLATE), "double_stack")
    print(f"two-row stack {total} um, slack {slack} um")
    assert total == pytest.approx(4.516, abs=1e-9)
    assert slack == pytest.approx(0.244, abs=1e-9)


def test_attribute_miss_names_key():
    template = load(TEMPLATE)
    with pytest.raises(AttributeError, match="rows.ndiff_middle"):
        template.rows.ndiff_middle
    with pytest.raises(KeyError, match="site.name"):
        template.rule("site", "name")


# Structure faults

def test_missing_key(tmp_path, text):
    line = next(line for line in text.splitlines() if line.startswith("tap_width = "))
    expect_refusal(write(tmp_path, replace_once(text, line + "\n", "")), "taps.tap_width is missing")


def test_missing_table(tmp_path, text):
    expect_refusal(write(tmp_path, replace_once(text, "[tracks]\n", "")), "table [tracks] is missing")


def test_missing_stack_table(tmp_path, text):
    stack = text.index("[stack]")
    expect_refusal(write(tmp_path, text[:stack]), "table [stack] is missing")


def test_missing_double_stack_table(tmp_path, text):
    stack = text.index("[double_stack]")
    expect_refusal(write(tmp_path, text[:stack]), "table [double_stack] is missing")


def test_missing_double_key(tmp_path, text):
    line = next(line for line in text.splitlines() if line.startswith("max_sites = "))
    expect_refusal(write(tmp_path, replace_once(text, line + "\n", "")), "double.max_sites is missing")


def test_unknown_key(tmp_path, text):
    edited = replace_once(text, "ndiff_top = {", "ndiff_tpo = {")
    expect_refusal(write(tmp_path, edited), "rows.ndiff_tpo is not a known key", "rows.ndiff_top is missing")


def test_unknown_table(tmp_path, text):
    expect_refusal(write(tmp_path, replace_once(text, "[wells]\n", "[well]\n")), "[well] is not a known table")


def test_unknown_field_in_entry(tmp_path, text):
    edited = replace_in_entry(text, "rows", "poly_low_y", "min = ", "mni = ")
    expect_refusal(write(tmp_path, edited), "rows.poly_low_y", "mni")


def test_unknown_stack_field(tmp_path, text):
    edited = replace_once(text, '{ name = "nfet", value', '{ name = "nfet", width')
    expect_refusal(write(tmp_path, edited), "stack.items[2]", "width")


# Garbled values

def test_garbled_number(tmp_path, text):
    edited = replace_in_entry(text, "site", "width", "value = 0.46,", 'value = "0.46um",')
    expect_refusal(write(tmp_path, edited), "site.width", "'0.46um'", "not a number")


def test_garbled_bound(tmp_path, text):
    edited = replace_in_entry(text, "rows", "poly_high_y", "max = 1.51", 'max = "1.51"')
    expect_refusal(write(tmp_path, edited), "rows.poly_high_y", "max", "not a number")


def test_garbled_double_site(tmp_path, text):
    edited = replace_in_entry(text, "double", "max_sites", "value = 12,", 'value = "twelve",')
    expect_refusal(write(tmp_path, edited), "double.max_sites", "'twelve'", "not a number")
    edited = replace_once(text, 'name = "otter7t2"', "name = 2")
    expect_refusal(write(tmp_path, edited), "double.name")


def test_plain_number_for_bounded_entry(tmp_path, text):
    line = next(line for line in text.splitlines() if line.startswith("length = "))
    expect_refusal(write(tmp_path, replace_once(text, line, "length = 0.15")), "device.length")


def test_missing_rule(tmp_path, text):
    edited = replace_in_entry(text, "device", "length", ', rule = "poly.1a"', "")
    expect_refusal(write(tmp_path, edited), "device.length has no rule")


def test_empty_rule(tmp_path, text):
    edited = replace_in_entry(text, "device", "length", 'rule = "poly.1a"', 'rule = ""')
    expect_refusal(write(tmp_path, edited), "device.length has an empty rule")


def test_layer_single_number(tmp_path, text):
    edited = replace_once(text, "li1 = [67, 20]", "li1 = [67]")
    expect_refusal(write(tmp_path, edited), "layers.li1", "[67]")


def test_layer_as_text(tmp_path, text):
    edited = replace_once(text, "met1 = [68, 20]", 'met1 = ["68", "20"]')
    expect_refusal(write(tmp_path, edited), "layers.met1")


def test_text_as_number(tmp_path, text):
    edited = replace_once(text, 'policy = "separate"', "policy = 1")
    expect_refusal(write(tmp_path, edited), "taps.policy")


def test_stack_item_missing_rule(tmp_path, text):
    edited = replace_once(text, '"low to high poly contact", value = 0.42, rule = "poly.2 and licon.8a" }',
                          '"low to high poly contact", value = 0.42 }')
    expect_refusal(write(tmp_path, edited), "stack.items[4] has no rule")


def test_grid_not_positive(tmp_path, text):
    edited = replace_in_entry(text, "kit", "grid", "value = 0.005", "value = 0.0")
    expect_refusal(write(tmp_path, edited), "kit.grid", "must be positive")


# Bounds

def test_just_below_min(tmp_path, text):
    edited = set_field(text, "rows", "ndiff_bottom", "value", number(0.235 - STEP))
    expect_refusal(
        write(tmp_path, edited),
        "rows.ndiff_bottom = 0.23 is below its min 0.235 (poly.8 endcap",
    )


def test_just_above_max(tmp_path, text):
    edited = set_field(text, "rows", "poly_high_y", "value", number(1.51 + STEP))
    expect_refusal(
        write(tmp_path, edited),
        "rows.poly_high_y = 1.515 is above its max 1.51 (licon.14, poly licon 0.19 from diff)",
    )


@pytest.mark.parametrize("change", [STEP, -STEP], ids=["up", "down"])
def test_exact_changed(tmp_path, text, change):
    value = number(0.46 + change)
    edited = set_field(text, "site", "width", "value", value)
    expect_refusal(write(tmp_path, edited), f"site.width = {value} differs from its exact 0.46 (tech LEF li1 PITCH)")


@pytest.mark.parametrize("table, key, value, wording", list(past_each_limit()))
def test_every_limit_just_past(tmp_path, text, table, key, value, wording):
    edited = set_field(text, table, key, "value", number(value))
    expect_refusal(write(tmp_path, edited), f"{table}.{key} = {number(value)} {wording}")


@pytest.mark.parametrize("table, key, value", list(at_each_limit()))
def test_every_limit_met_exactly(tmp_path, text, table, key, value):
    template = load(write(tmp_path, set_field(text, table, key, "value", number(value))))
    print(f"{table}.{key} = {number(value)} loads")
    assert getattr(getattr(template, table), key) == pytest.approx(value, abs=1e-9)


def test_double_site_one_past_its_widest(tmp_path, text):
    edited = set_field(text, "double", "max_sites", "value", "13")
    expect_refusal(write(tmp_path, edited), "double.max_sites = 13 is above its max 12 (LU.2 and LU.3")


def test_double_site_part_of_a_site(tmp_path, text):
    edited = set_field(text, "double", "max_sites", "value", "11.5")
    expect_refusal(write(tmp_path, edited), "double.max_sites = 11.5 is not a whole number of sites")


def test_double_height_not_twice_the_row(tmp_path, text):
    edited = set_field(text, "site", "height", "value", "2.385")
    edited = set_field(edited, "site", "height", "exact", "2.385")
    expect_refusal(write(tmp_path, edited), "double.height = 4.76 is not twice site.height = 2.385")


def test_min_above_max(tmp_path, text):
    edited = replace_in_entry(text, "wells", "nwell_bottom", "min = 0.935", "min = 1.7")
    expect_refusal(write(tmp_path, edited), "wells.nwell_bottom has its min 1.7 above its max 1.605")


def test_off_grid(tmp_path, text):
    edited = set_field(text, "rails", "track_clearance", "value", number(0.20 + 0.001))
    expect_refusal(write(tmp_path, edited), "rails.track_clearance = 0.201 is off the 0.005 um manufacturing grid")


# Vertical budget

def test_stack_past_height(tmp_path, text):
    edited = replace_once(text, '"endcap below the nfet row", value = 0.235',
                          f'"endcap below the nfet row", value = {number(0.235 + 0.122 + STEP)}')
    expect_refusal(write(tmp_path, edited), "stack of otter_ncl__th23_1", "2.385", "2.38", "0.005")


def test_stack_at_height(tmp_path, text):
    edited = replace_once(text, '"endcap below the nfet row", value = 0.235',
                          f'"endcap below the nfet row", value = {number(0.235 + 0.122)}')
    total, slack = vertical_budget(load(write(tmp_path, edited)))
    print(f"stack at the height: {total} um, slack {slack} um")
    assert total == pytest.approx(2.38, abs=1e-9)
    assert slack == pytest.approx(0.0, abs=1e-9)


def test_double_stack_past_height(tmp_path, text):
    edited = replace_once(text, '"endcap above the upper nfet row", value = 0.235',
                          f'"endcap above the upper nfet row", value = {number(0.235 + 0.244 + STEP)}')
    expect_refusal(write(tmp_path, edited), "double_stack of otter_ncl__th34w2_1", "4.765", "4.76", "0.005")


def test_double_stack_at_height(tmp_path, text):
    edited = replace_once(text, '"endcap above the upper nfet row", value = 0.235',
                          f'"endcap above the upper nfet row", value = {number(0.235 + 0.244)}')
    total, slack = vertical_budget(load(write(tmp_path, edited)), "double_stack")
    print(f"two-row stack at the height: {total} um, slack {slack} um")
    assert slack == pytest.approx(0.0, abs=1e-9)


# Unreadable files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    expect_refusal(path, str(path), "does not exist")


def test_not_toml(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text("[site\nwidth = 0.46 um\n")
    expect_refusal(path, str(path), "not valid TOML")


def test_not_text(tmp_path):
    path = tmp_path / "template.toml"
    path.write_bytes(b"\xff\xfe\x00[site]\n")
    expect_refusal(path, str(path), "not valid TOML")
