# Simulation package tests

from pathlib import Path

import pytest

from otter_lint.spice import corners, netlist, runner
from otter_lint.spice.corners import CornerError
from otter_lint.spice.runner import NgspiceError

CLEAN_LOG = """Circuit: * probe
No. of Data Rows : 1
p_v1 = 3.460036e-14
m_rise = 5.0e-10 targ= 1e-9 trig= 5e-10
v(s0_x)[last] = 1.800000e+00
late_s0_x           =  1.800000e+00
"""
NAMES = ["p_v1", "v(s0_x)[last]", "late_s0_x"]


def refused(error, call, *args, match=None):
    with pytest.raises(error, match=match) as caught:
        call(*args)
    print(f"refused as expected: {caught.value}")
    return caught.value


# Output parser

def test_parser_reads_the_expected_values():
    values = runner.parse(CLEAN_LOG, NAMES, "probe.cir")
    print(f"parsed {values}")
    assert values == {"p_v1": 3.460036e-14, "v(s0_x)[last]": 1.8, "late_s0_x": 1.8}


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check nodes xv1.sa and xv1.sa",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node a",
    "Note: no convergence in op analysis",
    "Error: no such vector p_v2",
    " Reference value :  0.00000e+00Error: measure limited to tran",
    "Warning from checkvalid: vector s0_x is not available",
    "Fatal error in the device setup",
    "    Simulation interrupted due to error!",
    "Note: iteration limit reached",
])
def test_parser_fails_on_an_ngspice_failure(line):
    log = CLEAN_LOG.replace("p_v1 = 3.460036e-14", line + "\np_v1 = 3.460036e-14")
    refused(NgspiceError, runner.parse, log, NAMES, "probe.cir",
            match=r"probe\.cir: ngspice reported a failure at output line 3")


def test_parser_fails_on_the_transient_fallback():
    log = "Note: Transient op started\nNote: Transient op finished successfully\n" + CLEAN_LOG
    refused(NgspiceError, runner.parse, log, NAMES, "probe.cir", match="fell back to a transient op")


def test_parser_fails_on_a_missing_value():
    refused(NgspiceError, runner.parse, CLEAN_LOG, NAMES + ["p_v2"], "probe.cir",
            match=r"probe\.cir: no value printed for p_v2")


@pytest.mark.parametrize("old, new", [
    ("3.460036e-14", "nan"),
    ("3.460036e-14", "inf"),
    ("3.460036e-14", "failed"),
    ("3.460036e-14", "1.2e-13pA"),
    ("3.460036e-14", "3.46e-"),
    ("p_v1 = ", "p_v1 "),
])
def test_parser_fails_on_a_garbled_value(old, new):
    refused(NgspiceError, runner.parse, CLEAN_LOG.replace(old, new), NAMES, "probe.cir",
            match=r"probe\.cir: garbled value at output line 3")


def test_parser_fails_on_a_repeated_value():
    refused(NgspiceError, runner.parse, CLEAN_LOG + "P_V1 = 3.5e-14\n", NAMES, "probe.cir",
            match=r"p_v1 is printed twice, at output lines 3 and 7")


# Sessions on decks without the kit's models

DIVIDER = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let half = v(b)
{body}
.endc
.end
"""


def test_session_reads_a_value(tmp_path):
    print("running the divider deck")
    session = runner.run(DIVIDER.format(body="print half"), tmp_path, "divider", ["half"])
    print(f"divider: half = {session.values['half']} in {session.seconds:.2f} s, "
          f"{session.cpu_seconds:.2f} s of CPU, log {session.log.name}")
    assert session.values["half"] == pytest.approx(0.75)
    assert (tmp_path / ".spiceinit").read_text() == runner.SPICEINIT
    assert "set num_threads=1" in runner.SPICEINIT
    assert 0 < session.cpu_seconds < 60


def test_session_fails_on_a_nonzero_exit(tmp_path):
    print("running the divider deck with quit 3")
    refused(NgspiceError, runner.run, DIVIDER.format(body="print half\nquit 3"), tmp_path, "divider", ["half"],
            match=r"ngspice exited 3; .*divider\.cir")


def test_session_fails_on_a_missing_value(tmp_path):
    print("running the divider deck without its print")
    refused(NgspiceError, runner.run, DIVIDER.format(body=""), tmp_path, "divider", ["half"],
            match=r"divider\.cir: no value printed for half")


def test_session_fails_on_an_unknown_subckt(tmp_path):
    print("running the divider deck with an unknown subckt")
    deck = DIVIDER.format(body="print half").replace("r2 b 0 3k", "x2 b 0 nosuch")
    message = refused(NgspiceError, runner.run, deck, tmp_path, "divider", ["half"],
                      match=r"divider\.cir: ngspice reported a failure at output line \d+: Error: unknown subckt")
    assert "in line no. 4" in str(message)


def test_bad_model_name_gives_its_cause(tmp_path):
    # ngspice prints "Error on line 4 or its substitute:", and the cause two lines further on
    print("running the divider deck with a model that no file defines")
    deck = DIVIDER.format(body="print half").replace("r2 b 0 3k", "m2 b a 0 0 nokit_nfet w=0.36u l=0.15u")
    message = str(refused(NgspiceError, runner.run, deck, tmp_path, "divider", ["half"], match="Error on line 4"))
    assert "could not find a valid modelname" in message
    assert "could not find a valid modelname" in (tmp_path / "divider.log").read_text()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    refused(NgspiceError, runner.run, DIVIDER.format(body="print half"), tmp_path, "divider", ["half"],
            match="ngspice not found on PATH")


def test_pool_counts_its_sessions(tmp_path):
    print("running the divider deck twice in a pool of two")
    pool = runner.Pool(2)
    try:
        futures = [pool.submit(DIVIDER.format(body="print half"), tmp_path / str(k), "divider", ["half"]) for k in range(2)]
        values = [future.result().values["half"] for future in futures]
    finally:
        pool.close()
    print(f"{pool.sessions} sessions, {pool.seconds:.2f} s, {pool.cpu_seconds:.2f} s of CPU")
    assert values == [pytest.approx(0.75)] * 2
    assert pool.sessions == 2 and pool.cpu_seconds > 0


# Netlists

SUBCKT = (Path(__file__).parent / "cases" / "th22_two_devices.spice").read_text()


def written(tmp_path, text, name="case.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_flat_subckt_is_read(tmp_path):
    ports, body = netlist.flat(written(tmp_path, SUBCKT), "OTTER_NCL__TH22_1")
    print(f"ports {ports}, body {body}")
    assert ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert [line.split()[0] for line in body] == ["X0", "X1"]


@pytest.mark.parametrize("old, new, message", [
    (".ends otter_ncl__th22_1\n", ".ends otter_ncl__th22_1\n" + SUBCKT.split("\n", 1)[1], "defines subckt otter_ncl__th22_1 2 times"),
    ("X1 X xb", ".subckt inner a\n.ends inner\nX1 X xb", "is therefore not flat"),
    ("+ VPB VPWR X", "+ VPB VPWR X params: w=1", "takes parameters"),
    ("otter_ncl__th22_1", "otter_ncl__th23_1", "has no subckt otter_ncl__th22_1"),
    (".ends otter_ncl__th22_1\n", "", r"has no \.ends"),
])
def test_bad_flat_subckt_fails(tmp_path, old, new, message):
    refused(netlist.NetlistError, netlist.flat, written(tmp_path, SUBCKT.replace(old, new)), "otter_ncl__th22_1",
            match=message)


# Corners

def test_table_holds_the_study_corner_apart():
    table = corners.table()
    signoff = corners.signoff_corners()
    print("corners: " + ", ".join(f"{corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temperature:g} C)"
                                  for corner in table))
    assert [corner.name for corner in signoff] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert [corner.name for corner in table] == ["tt_025C_1v80", "ss_100C_1v60", "tt_100C_1v80"]
    assert corners.STUDY_ONLY == (corners.Corner("tt_100C_1v80", "tt", 1.8, 100),)
    assert corners.find("ss_100C_1v60") == corners.Corner("ss_100C_1v60", "ss", 1.6, 100)
    assert all(corner.name != "tt_100C_1v80" for corner in signoff)


def test_unknown_corner_fails():
    refused(CornerError, corners.find, "nosuch_corner", match="unknown corner nosuch_corner")


def test_signoff_corners_follow_the_include(tmp_path):
    config = written(tmp_path, 'include = "signoff/otter_ncl.limits.toml"\n\n[[corner]]\nname = "ff_n40C_1v95"\n'
                               'process = "ff"\nvdd = 1.95\ntemp = -40\n', "config.toml")
    found = corners.signoff_corners(config)
    print(f"corners of {config.name}: {[corner.name for corner in found]}")
    assert [corner.name for corner in found] == ["ff_n40C_1v95", "tt_025C_1v80", "ss_100C_1v60"]


def test_corner_that_adds_its_lib_merges(tmp_path):
    config = written(tmp_path, 'include = "signoff/otter_ncl.limits.toml"\n\n[[corner]]\nname = "ss_100C_1v60"\n'
                               'lib = ["build/lib/otter_ncl__ss_100C_1v60.lib"]\n', "config.toml")
    found = corners.signoff_corners(config)
    print(f"corners of {config.name}: {found}")
    assert found == (corners.find("ss_100C_1v60"), corners.find("tt_025C_1v80"))


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = "1.8"\ntemp = 25\n', "no usable vdd"),
    ('[[corner]]\nname = "tt_025C_1v80"\nvdd = 1.8\ntemp = 25\n', "needs a name and a process"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.6\ntemp = 100\n',
     "corner a gives process, temp, vdd a second time"),
    ('kind = "cells"\n', "name no"),
    ('[[corner]\n', "cannot be read"),
])
def test_bad_corner_table_fails(tmp_path, text, message):
    refused(CornerError, corners.signoff_corners, written(tmp_path, text, "limits.toml"), match=message)


def test_header_text():
    corner = corners.find("ss_100C_1v60")
    text = corners.header(corner, "gmin=1e-18", "/nokit/models.lib")
    print(text)
    assert text == ('* ss_100C_1v60\n.lib "/nokit/models.lib" ss\n.option seed=1 gmin=1e-18\n'
                    '.temp 100\n.param vdd=1.6\n')


def test_header_names_a_section_of_the_models():
    text = corners.models().read_text()
    for corner in corners.table():
        print(f"{corner.name}: section {corner.process} of {corners.models().name}")
        assert f"\n.lib {corner.process}\n" in text and f"\n.endl {corner.process}\n" in text


def test_gmin_is_read_from_the_configuration():
    options, gmin = corners.spice_options()
    print(f"[spice] options {options!r}, gmin {gmin:g}")
    assert gmin > 0 and "gmin" in options


def test_missing_gmin_fails(tmp_path):
    refused(CornerError, corners.spice_options, written(tmp_path, '[spice]\noptions = "reltol=1e-4"\n', "config.toml"),
            match="must set gmin exactly once")
    refused(CornerError, corners.spice_options, written(tmp_path, "[library]\n", "empty.toml"),
            match=r"has no \[spice\] options")


# Benches that signoff starts

def signoff_run(tmp_path, corner="tt_025C_1v80", first=None, **changes):
    """SIGNOFF_* settings of a bench at a corner, with its header written as signoff writes it."""
    entry = corners.find(corner) if corner in [item.name for item in corners.table()] else corners.find("tt_025C_1v80")
    header = written(tmp_path, corners.header(entry, "gmin=1e-18", "/nokit/models.lib"), "header.spice")
    if first is not None:
        header.write_text(header.read_text().replace(f"* {entry.name}", first, 1))
    environ = {
        "SIGNOFF_CORNER": corner, "SIGNOFF_VDD": f"{entry.vdd:g}", "SIGNOFF_TEMP": f"{entry.temperature:g}",
        "SIGNOFF_PROCESS": entry.process, "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(written(tmp_path, SUBCKT, "cells.spice")), "SIGNOFF_DIR": str(tmp_path / "run"),
    }
    return environ | changes


def test_signoff_settings_are_read(tmp_path):
    found = corners.from_signoff(signoff_run(tmp_path, "ss_100C_1v60"))
    print(found)
    assert found.corner == corners.find("ss_100C_1v60")
    assert found.gmin == "1e-18" and found.folder.is_dir()
    assert found.netlist == tmp_path / "cells.spice"


@pytest.mark.parametrize("case, settings, message", [
    ("unknown corner", {"corner": "nosuch_corner"}, "unknown corner nosuch_corner"),
    ("study-only corner", {"corner": "tt_100C_1v80"}, "tt_100C_1v80 is a corner of the leakage study alone"),
    ("header of another corner", {"first": "* ss_100C_1v60"}, "begins '\\* ss_100C_1v60', not '\\* tt_025C_1v80' of SIGNOFF_CORNER"),
    ("header with no corner name", {"first": "* header"}, "begins '\\* header'"),
    ("VDD of another corner", {"SIGNOFF_VDD": "1.6"}, "SIGNOFF_VDD is 1.6, but corner tt_025C_1v80 has 1.8"),
    ("VDD not a number", {"SIGNOFF_VDD": "1v8"}, "SIGNOFF_VDD 1v8 is not a number"),
    ("temperature of another corner", {"SIGNOFF_TEMP": "100"}, "SIGNOFF_TEMP is 100, but corner tt_025C_1v80 has 25"),
    ("process of another corner", {"SIGNOFF_PROCESS": "ss"}, "SIGNOFF_PROCESS is ss"),
    ("no corner", {"SIGNOFF_CORNER": ""}, "SIGNOFF_CORNER is not set"),
    ("no folder", {"SIGNOFF_DIR": " "}, "SIGNOFF_DIR is not set"),
    ("no header file", {"SIGNOFF_HEADER": "/nokit/header.spice"}, "/nokit/header.spice not found"),
])
def test_bad_signoff_settings_fail(tmp_path, case, settings, message):
    print(f"case: {case}")
    keys = {key: value for key, value in settings.items() if key in ("corner", "first")}
    environ = signoff_run(tmp_path, **keys) | {key: value for key, value in settings.items() if key not in keys}
    refused(CornerError, corners.from_signoff, environ, match=message)


@pytest.mark.parametrize("old, new, message", [
    (".temp 25\n", ".temp 100\n", r"\.temp of header .* is 100, but corner tt_025C_1v80 has 25"),
    (".param vdd=1.8\n", ".param vdd=1.6\n", r"\.param vdd of header .* is 1.6"),
    (".param vdd=1.8\n", "", r"has no \.param vdd line"),
    (".option seed=1 gmin=1e-18\n", ".option seed=1\n", "sets no gmin"),
])
def test_header_that_disagrees_fails(tmp_path, old, new, message):
    environ = signoff_run(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(header.read_text().replace(old, new))
    refused(CornerError, corners.from_signoff, environ, match=message)
