#!/usr/bin/env python3
"""Interpolator bench entry for signoff and make."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from moori.interpolator import main  # noqa: E402

sys.exit(main())
