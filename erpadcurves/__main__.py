# ----------------------------------------------------------------------
# __main__.py    Command line entry of erpadcurves
# ----------------------------------------------------------------------

import sys

from .cli import main

sys.exit(main())
