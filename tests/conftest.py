"""Test setup"""

import sys
from pathlib import Path

# Put the project root first so the kilar package imports without installation
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
