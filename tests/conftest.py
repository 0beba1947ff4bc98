"""Test configuration"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Make the product code importable
for folder in ("python", "benches", "sizing", "layout"):
    sys.path.insert(0, str(ROOT / folder))
