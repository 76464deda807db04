# Test set-up

import os
from pathlib import Path

os.environ.setdefault("GRAZE_ROOT", str(Path(__file__).resolve().parents[1]))
