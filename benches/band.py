# ----------------------------------------------------------------------
# band.py
# Post script of band.sp
# ----------------------------------------------------------------------

import os
import sys

# Runs from a checkout without the package installed
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from npath.measure import band  # noqa: E402

sys.exit(band.main(sys.argv[1:], plan=band.TOP))
