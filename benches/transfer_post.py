#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# transfer_post.py  Figures of the transfer bench's DC sweeps
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.whamult_measure import transfer_figures, run_post

run_post("transfer_post", transfer_figures)
