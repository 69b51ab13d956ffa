#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim_sweep_post.py  DAC steps of the static trim sweep
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.whamult_measure import trim_sweep_figures, run_post

run_post("trim_sweep_post", trim_sweep_figures)
