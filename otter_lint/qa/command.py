# otter-lint check

import sys
from pathlib import Path

import pytest

from . import CHECKS
from .conftest import LOADED
from .library import QAError, open_library


def main(args):
    checks = list(args.checks) or list(CHECKS)
    unknown = [check for check in checks if check not in CHECKS]
    if unknown:
        print(f"check: FAILED: no check {', '.join(unknown)}; the checks are {', '.join(CHECKS)}", file=sys.stderr)
        return 2

    # Load the library once, so that a missing or garbled file is named before any check runs
    try:
        library = open_library(args.library, args.kit, args.build, tap=args.tap)
    except QAError as error:
        print(f"check: FAILED: {error}", file=sys.stderr, flush=True)
        return 1
    LOADED[(args.library, args.kit, args.build, args.tap)] = library
    print(f"check: {library.name}, {len(library.cells)} cells and {len(library.sites)} sites, "
          f"grid {library.grid:g} um from {library.tech_lef}, checks {' '.join(checks)}", flush=True)

    # Run the check modules under pytest
    folder = Path(__file__).parent
    arguments = [str(folder / f"{check}.py") for check in checks]
    arguments += ["-q", "-s", "--tb=short", "-p", "no:cacheprovider", "--library", args.library, "--build", args.build]
    arguments += ["--kit", args.kit] if args.kit else []
    arguments += ["--tap", args.tap] if args.tap else []
    status = pytest.main(arguments)
    if status == 0:
        print(f"check: PASS, {' '.join(checks)} on {len(library.cells)} cells of {library.name}", flush=True)
        return 0
    print(f"check: FAILED, {' '.join(checks)} on {library.name} (pytest exit {int(status)})", flush=True)
    return 1
