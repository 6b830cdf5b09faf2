import sys

from ondel.cli import main

sys.exit(main())
