import sys

from busora.cli import main

sys.exit(main())
