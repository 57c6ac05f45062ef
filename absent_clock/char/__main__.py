"""Characteriser command"""

import sys

from absent_clock.char.run import main
from absent_clock.errors import FlowError

try:
    sys.exit(main())
except FlowError as error:
    sys.stderr.write(f"absent_clock.char: {error}\n")
    sys.exit(1)
