# Fake ngspice for characteriser tests

import os
import shutil


def install(tmp_path, monkeypatch, lines, status=0):
    """Put an ngspice first on PATH that prints lines and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    printout = tmp_path / "printout.txt"
    printout.write_text("\n".join(lines) + "\n")
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{printout}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("ngspice") == str(script)
    print(f"fake ngspice prints {len(lines)} lines and exits {status}")
