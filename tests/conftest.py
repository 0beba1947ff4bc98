"""Test configuration"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Make the product code importable
sys.path.insert(0, str(ROOT / "python"))
