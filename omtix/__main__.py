"""`python -m omtix`: the same as the `omtix` command."""
import sys

from .cli import main

sys.exit(main())
