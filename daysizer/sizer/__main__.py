# ============================================================================
# __main__.py    command line of the sizer
# ============================================================================

import sys

from daysizer.sizer import main

sys.exit(main())
