#!/usr/bin/env python3
"""Settling bench entry point for signoff."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from akaveil.settling_bench import main  # noqa: E402

sys.exit(main())
