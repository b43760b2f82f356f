import sys

from zarso.cli import main

sys.exit(main())
