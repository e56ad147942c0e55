#!/usr/bin/env python3
"""Lane bench entry for signoff and make."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from moori.lane import main  # noqa: E402

sys.exit(main())
