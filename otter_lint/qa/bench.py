# QA check benchmark

import argparse
import sys
import time

from . import CHECKS
from .library import QAError, open_library


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m otter_lint.qa.bench",
                                     description="Time otter-lint's checks on every item of a library.")
    parser.add_argument("--library", default="sky130_fd_sc_hd", help="library to time (default: %(default)s)")
    args = parser.parse_args(argv)

    # Load the library, counted in the time as the checks count it
    start = time.monotonic()
    cpu = time.process_time()
    try:
        library = open_library(args.library)
    except QAError as error:
        print(f"bench: FAILED: {error}", flush=True)
        return 1
    times = {"load": time.monotonic() - start}

    # Run each check on every item; a finding is a result here, not a failure
    findings = {}
    for check in CHECKS:
        module = __import__(f"otter_lint.qa.{check}", fromlist=["check"])
        begin = time.monotonic()
        try:
            results = [module.check(library, item) for item in module.items(library)]
        except QAError as error:
            print(f"bench: FAILED: {check}: {error}", flush=True)
            return 1
        times[check] = time.monotonic() - begin
        findings[check] = sum(len(result.findings) for result in results)
    wall, cpu = time.monotonic() - start, time.process_time() - cpu
    parts = ", ".join(f"{name} {seconds:.2f} s" for name, seconds in times.items())
    print(f"bench: {library.name}, {len(library.cells)} cells: {parts}; total {wall:.2f} s wall, {cpu:.2f} s CPU; "
          f"findings {', '.join(f'{check} {count}' for check, count in findings.items())}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
