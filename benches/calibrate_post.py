#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# calibrate_post.py  Figures of the calibrate bench's transient
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.whamult_measure import calibration_figures, run_post

run_post("calibrate_post", calibration_figures)
