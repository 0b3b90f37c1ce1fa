# Test path setup

import sys
from pathlib import Path

# Put the repository root first so the project packages import from any directory
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
