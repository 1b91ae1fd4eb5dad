# ----------------------------------------------------------------------
# center.py
# Post script of center.sp
# ----------------------------------------------------------------------

import os
import sys

# Runs from a checkout without the package installed
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from npath.measure import center  # noqa: E402

sys.exit(center.main(sys.argv[1:], plan=center.TOP))
