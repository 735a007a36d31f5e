import sys

from gotsa.cli import main

sys.exit(main())
