import sys

from hoglet.cli import main

sys.exit(main())
