#!/usr/bin/env python3
"""Stand-alone phase-table run of both interpolators, for make."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from moori.interpolator import main  # noqa: E402

sys.exit(main())
