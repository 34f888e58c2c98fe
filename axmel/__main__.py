"""python -m axmel"""

import sys

from axmel.cli import main

sys.exit(main())
