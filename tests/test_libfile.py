# Liberty reading tests

import itertools
import re
from decimal import Decimal
from pathlib import Path

import pytest

from otter_lint import libfile
from otter_lint.libfile import LibertyError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "dc_null_leakage.lib"
TH22 = "otter_ncl__th22_1"


def liberty(cells, unit='"1nW"'):
    """Liberty text holding only leakage_power groups, from {cell: [(when, value)]}."""
    lines = ['library ("case") {'] + ([f"    leakage_power_unit : {unit};"] if unit else [])
    for cell, groups in cells.items():
        lines.append(f'    cell ("{cell}") {{')
        for when, value in groups:
            lines += ["        leakage_power () {", f"            value : {value};"]
            lines += [f'            when : "{when}";'] if when is not None else []
            lines.append("        }")
        lines.append("    }")
    return "\n".join(lines + ["}", ""])


def written(tmp_path, content, name="case.lib"):
    path = tmp_path / name
    path.write_text(content)
    return path


def refused(call, *args, match):
    with pytest.raises(LibertyError, match=match) as caught:
        call(*args)
    print(f"refused as expected: {caught.value}")
    return caught.value


# Files and cells

def test_case_reads():
    library = libfile.read(CASE)
    names = libfile.cell_names(library)
    print(f"{CASE.name}: cells {', '.join(names)}")
    assert names == ["otter_ncl__th22_1", "otter_ncl__th23_1", "otter_ncl__th34w2_1"]
    assert libfile.text(libfile.cell(library, TH22, CASE).args[0]) == TH22


def test_unreadable_file_fails(tmp_path):
    refused(libfile.read, tmp_path / "absent.lib", match=r"absent\.lib cannot be read")
    refused(libfile.read, tmp_path, match="cannot be read")
    binary = tmp_path / "binary.lib"
    binary.write_bytes(b"library (case) { \xff\xfe }\n")
    refused(libfile.read, binary, match=r"binary\.lib cannot be read")


@pytest.mark.parametrize("content, message", [
    ('library ("case") {\n    cell ("a") {{\n}\n', "cannot be parsed"),
    ('library ("case") {\n    cell ("a") {\n', "cannot be parsed"),
    ("", "cannot be parsed"),
    ('library ("a") { }\nlibrary ("b") { }\n', "cannot be parsed"),
    ('cell ("a") { area : 1; }\n', "holds a cell group, not a library"),
])
def test_garbled_file_fails(tmp_path, content, message):
    refused(libfile.read, written(tmp_path, content), match=message)


def test_missing_cell_names_cell_and_file(tmp_path):
    path = written(tmp_path, liberty({TH22: [("!A&!B", 1)]}))
    error = refused(libfile.cell, libfile.read(path), "otter_ncl__th99_1", path, match="has no cell")
    assert "otter_ncl__th99_1" in str(error) and str(path) in str(error)


def test_cell_given_twice_fails(tmp_path):
    content = liberty({TH22: [("!A&!B", 1)], "other": [("!A&!B", 2)]})
    path = written(tmp_path, content.replace('cell ("other")', f'cell ("{TH22}")'))
    refused(libfile.cell, libfile.read(path), TH22, path, match=f"holds cell {TH22} 2 times")


# Units

def leakage_pw(tmp_path, unit, value, name="case.lib"):
    path = written(tmp_path, liberty({TH22: [("!A&!B", value)]}, unit), name)
    library = libfile.read(path)
    return libfile.leakages(library, libfile.cell(library, TH22, path), path)[0].pw


@pytest.mark.parametrize("unit, value", [
    ('"1pW"', "0.02035841"),
    ('"10pW"', "0.002035841"),
    ('"100pW"', "0.0002035841"),
    ('"1nW"', "2.035841e-05"),
    ("1nW", "2.035841e-05"),
    ('"10uW"', "2.035841e-09"),
    ('"1mW"', "2.035841e-11"),
])
def test_units_read_in_pw(tmp_path, unit, value):
    pw = leakage_pw(tmp_path, unit, value)
    print(f"{value} at {unit}: {pw!r} pW")
    assert pw == float(Decimal("0.02035841"))


def test_nw_and_pw_files_read_equal(tmp_path):
    nanowatts = leakage_pw(tmp_path, '"1nW"', "2.035841e-05", "nw.lib")
    picowatts = leakage_pw(tmp_path, '"1pW"', "0.02035841", "pw.lib")
    print(f"1nW file {nanowatts!r} pW, 1pW file {picowatts!r} pW")
    assert nanowatts == picowatts


@pytest.mark.parametrize("unit, message", [
    (None, "has no leakage_power_unit"),
    ('"1nA"', "leakage_power_unit '1nA'"),
    ('"1kW"', "leakage_power_unit '1kW'"),
    ('"5nW"', "leakage_power_unit '5nW'"),
    ('"nW"', "leakage_power_unit 'nW'"),
    ('"1 nW W"', "leakage_power_unit '1 nW W'"),
])
def test_missing_or_unknown_unit_fails(tmp_path, unit, message):
    refused(leakage_pw, tmp_path, unit, "1", match=re.escape(message))


def test_unit_given_twice_fails(tmp_path):
    path = written(tmp_path, liberty({TH22: [("!A&!B", 1)]}).replace(
        'leakage_power_unit : "1nW";', 'leakage_power_unit : "1nW";\n    leakage_power_unit : "1pW";'))
    library = libfile.read(path)
    refused(libfile.leakages, library, libfile.cell(library, TH22, path), path, match="gives leakage_power_unit 2 times")


# Leakage groups

def test_leakage_groups_in_file_order():
    library = libfile.read(CASE)
    groups = libfile.leakages(library, libfile.cell(library, TH22, CASE), CASE)
    for group in groups:
        print(f"when {group.when}: {group.pw:.6g} pW")
    assert [group.when for group in groups] == ["!A&!B", "!A&B&!IQ", "!A&B&IQ", "A&!B&!IQ", "A&!B&IQ", "A&B"]
    assert groups[0].pw == float(Decimal("2.035841e-05") * 1000)


@pytest.mark.parametrize("value, message", [
    ("abc", "'abc' is not a number"),
    ('"1, 2"', "holds 2 numbers, not one"),
    ("nan", "not a finite number"),
])
def test_bad_leakage_value_fails(tmp_path, value, message):
    refused(leakage_pw, tmp_path, '"1nW"', value, match=message)


def test_group_without_value_or_when(tmp_path):
    path = written(tmp_path, liberty({TH22: [(None, 1)]}))
    library = libfile.read(path)
    groups = libfile.leakages(library, libfile.cell(library, TH22, path), path)
    print(f"a group with no when reads as {groups}")
    assert groups == [libfile.Leakage(None, 1000.0)]

    path = written(tmp_path, liberty({TH22: [("!A&!B", 1)]}).replace("            value : 1;\n", ""))
    library = libfile.read(path)
    refused(libfile.leakages, library, libfile.cell(library, TH22, path), path, match="leakage_power 0 has no value")


# when conditions

KIT_FORMS = [
    ("!A&!B", lambda v: not v["A"] and not v["B"]),
    ("A&!B&IQ", lambda v: v["A"] and not v["B"] and v["IQ"]),
    ("(A&B)", lambda v: v["A"] and v["B"]),
    ("!A*!B", lambda v: not v["A"] and not v["B"]),
    ("A'&B'", lambda v: not v["A"] and not v["B"]),
    ("!A&B&!C&IQ", lambda v: not v["A"] and v["B"] and not v["C"] and v["IQ"]),
    ("A|B", lambda v: v["A"] or v["B"]),
    ("A+B", lambda v: v["A"] or v["B"]),
    ("A^B", lambda v: v["A"] != v["B"]),
    ("!(A|B) + C", lambda v: not (v["A"] or v["B"]) or v["C"]),
    ("(A+B)'", lambda v: not (v["A"] or v["B"])),
    ("A''", lambda v: v["A"]),
    ("!!A", lambda v: v["A"]),
    ("1", lambda v: True),
    ("0", lambda v: False),
    ("A&1", lambda v: v["A"]),
    ("A|0", lambda v: v["A"]),
    # Inversion first, then XOR, then AND, then OR
    ("A&B^C", lambda v: v["A"] and (v["B"] != v["C"])),
    ("A|B&C", lambda v: v["A"] or (v["B"] and v["C"])),
    ("A^B|C", lambda v: (v["A"] != v["B"]) or v["C"]),
    ("!A^B", lambda v: (not v["A"]) != v["B"]),
]


@pytest.mark.parametrize("expression, truth", KIT_FORMS)
def test_when_over_every_level(expression, truth):
    pins = ("A", "B", "C", "IQ")
    for vector in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, vector))
        assert libfile.evaluate(expression, levels) is bool(truth(levels)), f"{expression} at {levels}"
    print(f"{expression}: right at all {2 ** len(pins)} levels of {' '.join(pins)}")


def test_null_state_of_the_kit_forms():
    null = {"A": 0, "B": 0, "IQ": 0}
    results = {expression: libfile.evaluate(expression, null) for expression in ("!A&!B", "A&!B&IQ", "(A&B)", "!A*!B")}
    print(f"at A0 B0 IQ0: {results}")
    assert results == {"!A&!B": True, "A&!B&IQ": False, "(A&B)": False, "!A*!B": True}


@pytest.mark.parametrize("expression, message", [
    ("A'B'", "'B' at character 2 follows an operand with no operator"),
    ("A B", "'B' at character 2 follows an operand with no operator"),
    ("A(B)", "'(' at character 1 follows an operand with no operator"),
    ("A!B", "'!' at character 1 follows an operand with no operator"),
    ("A&", "ends where an operand should follow"),
    ("&A", "'&' at character 0 is out of place"),
    ("A&&B", "'&' at character 2 is out of place"),
    ("(A&B", "leaves a parenthesis open"),
    ("A&B)", "')' at character 3 is out of place"),
    ("()", "')' at character 1 is out of place"),
    ("A % B", "'%' at character 2 is no name, 1, 0 or operator"),
    ("A[0]", "'[' at character 1 is no name, 1, 0 or operator"),
    ("A&2", "'2' at character 2 is no constant 1 or 0"),
    ("10", "'10' at character 0 is no constant 1 or 0"),
    ("A&Q", "names Q, which has no level"),
    ("", "is empty"),
    ("   ", "is empty"),
])
def test_garbled_when_fails(expression, message):
    refused(libfile.evaluate, expression, {"A": 0, "B": 0, "IQ": 0}, match=re.escape(message))


@pytest.mark.parametrize("level", [2, -1, 0.5, "0", None])
def test_level_that_is_no_bit_fails(level):
    refused(libfile.evaluate, "A", {"A": level}, match="not 0 or 1")


# Shared helpers of the Verilog writer

def test_numbers_and_rows():
    assert libfile.numbers("0.01, 0.0531329", "case") == [Decimal("0.01"), Decimal("0.0531329")]
    assert libfile.rows(["1, 2", "3, 4"], 2, "case") == [[1, 2], [3, 4]]
    refused(libfile.numbers, "0.01, n/a", "case", match="'n/a' is not a number")
    refused(libfile.rows, ["1, 2", "3"], 2, "case", match="row 1 holds 1 values, not the 2 of index_2")
    print("numbers and rows read lists as written and refuse text and short rows")
