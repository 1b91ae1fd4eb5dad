# ----------------------------------------------------------------------
# tone.py
# Post script of tone.sp
# ----------------------------------------------------------------------

import os
import sys

# Runs from a checkout without the package installed
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from npath.measure import tone  # noqa: E402

sys.exit(tone.main(sys.argv[1:]))
