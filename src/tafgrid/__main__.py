import sys

from tafgrid.cli import main

sys.exit(main())
