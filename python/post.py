"""Entry point for the benches' post scripts: python3 python/post.py BENCH."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from lambent_idac.cli import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
