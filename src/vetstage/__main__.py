import sys

from vetstage.cli import main

sys.exit(main())
