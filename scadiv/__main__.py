import sys

from scadiv.cli import main

sys.exit(main())
