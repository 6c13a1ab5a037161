"""Test setup"""

import sys
from pathlib import Path

# put the repository root on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
