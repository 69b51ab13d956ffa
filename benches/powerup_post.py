#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# powerup_post.py  Settling figures of the powerup bench
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.whamult_measure import powerup_figures, run_post

run_post("powerup_post", powerup_figures)
