#!/usr/bin/env python3
"""Offset bench entry for signoff."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from moori.offset import main  # noqa: E402

sys.exit(main())
