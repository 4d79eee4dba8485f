import sys

from scadiv.geometry.command import main

sys.exit(main())
