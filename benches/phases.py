# ----------------------------------------------------------------------
# phases.py
# Post script of phases.sp
# ----------------------------------------------------------------------

import os
import sys

# Runs from a checkout without the package installed
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from npath.measure import phases  # noqa: E402

sys.exit(phases.main(sys.argv[1:], name="phases.txt"))
