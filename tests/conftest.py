"""Lets a bare `pytest` run find the liplcsynth package from any folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
