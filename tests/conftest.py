# ----------------------------------------------------------------------------
# conftest.py: the package from src/ without installing it
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))
