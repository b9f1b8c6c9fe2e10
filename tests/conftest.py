"""The project's root on the import path."""

import os
import sys

# tests import noshold as `python3 -m pytest` from the root does
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
