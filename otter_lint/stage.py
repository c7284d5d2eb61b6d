# Stage timer

import resource
import subprocess
import sys
import time

USAGE = "usage: python -m otter_lint.stage NAME -- COMMAND [ARGS...]"


def children_core_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, command):
    # Keep our own output ahead of the command's
    sys.stdout.flush()

    # Start the clocks
    core_before = children_core_seconds()
    start = time.monotonic()

    # Run the command
    try:
        status = subprocess.call(command)
    except FileNotFoundError:
        print(f"stage {name}: command not found: {command[0]}", file=sys.stderr)
        status = 127
    except PermissionError:
        print(f"stage {name}: command not executable: {command[0]}", file=sys.stderr)
        status = 126
    except KeyboardInterrupt:
        status = 130

    # Read the clocks
    # Only descendants that were waited for are counted, so a daemon that
    # the command leaves running is not charged to the stage.
    wall = time.monotonic() - start
    core = children_core_seconds() - core_before

    # Report a command killed by a signal as the shell does
    if status < 0:
        status = 128 - status

    print(f"stage {name}: wall {wall:.1f} s, core {core:.1f} s", flush=True)
    return status


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) < 3 or not args[0] or args[1] != "--":
        print(USAGE, file=sys.stderr)
        return 2
    return run(args[0], args[2:])


if __name__ == "__main__":
    sys.exit(main())
