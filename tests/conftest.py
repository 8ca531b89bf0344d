"""Shared test setup"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Make the package and the case generator importable from any working folder
for folder in (ROOT, CASES):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
