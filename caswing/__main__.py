import sys

from caswing.cli import main

sys.exit(main())
