#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# drift_post.py  residual offset after a change of temperature
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.whamult_measure import drift_figures, run_post

run_post("drift_post", drift_figures)
