# Stage timer tests

import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE_LINE = re.compile(r"stage (\S+): wall (\d+\.\d) s, core (\d+\.\d) s")


def stage(*args):
    return subprocess.run(
        [sys.executable, "-m", "otter_lint.stage", *args],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def python(code):
    return [sys.executable, "-c", code]


def timing(result, name):
    last = result.stdout.splitlines()[-1]
    match = STAGE_LINE.fullmatch(last)
    assert match, f"no stage line at the end of {result.stdout!r}"
    assert match[1] == name
    return float(match[2]), float(match[3])


def test_passing_command():
    result = stage("hello", "--", *python("print('hello from the command')"))

    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == "hello from the command"
    timing(result, "hello")


def test_failing_command_keeps_its_code():
    result = stage("failing", "--", *python("import sys; print('failing'); sys.exit(3)"))

    assert result.returncode == 3
    assert result.stdout.startswith("failing\n")
    timing(result, "failing")


def test_missing_command_fails():
    result = stage("missing", "--", "otter-lint-no-such-command", "--flag")

    assert result.returncode == 127
    assert "otter-lint-no-such-command" in result.stderr


def test_killed_command_reports_the_signal():
    result = stage("killed", "--", *python("import os, signal; os.kill(os.getpid(), signal.SIGTERM)"))

    assert result.returncode == 128 + signal.SIGTERM
    timing(result, "killed")


def test_busy_child_is_charged_core_time():
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
    result = stage("busy", "--", *python(busy))

    assert result.returncode == 0
    wall, core = timing(result, "busy")
    assert core > 0
    assert core >= 0.5
    assert wall >= 0.5


def test_sleeping_child_is_charged_wall_time_only():
    result = stage("sleeping", "--", *python("import time; time.sleep(1.0)"))

    assert result.returncode == 0
    wall, core = timing(result, "sleeping")
    assert wall >= 1.0
    assert core < 0.5


def test_command_without_separator_is_refused():
    result = stage("garbled", *python("print('must not run')"))

    assert result.returncode == 2
    assert "usage" in result.stderr
    assert "must not run" not in result.stdout


def test_empty_command_is_refused():
    result = stage("empty", "--")

    assert result.returncode == 2
    assert "usage" in result.stderr
