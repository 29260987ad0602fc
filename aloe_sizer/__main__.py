"""Entry for python -m aloe_sizer"""

import sys

from .cli import main

sys.exit(main())
