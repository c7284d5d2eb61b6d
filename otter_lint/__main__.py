# Command line entry

import sys

from otter_lint.cli import main

sys.exit(main())
