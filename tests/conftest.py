import sys
from pathlib import Path

# Bare pytest puts only tests/ on the path, and the tests import luntri
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
