#!/usr/bin/env python3
"""Model bench entry for signoff: block runs, the model and the RTL trained on it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from moori.lane import main  # noqa: E402

sys.exit(main(bench="model"))
