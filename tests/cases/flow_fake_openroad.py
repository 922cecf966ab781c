#!/usr/bin/env python3
import os
import sys
from pathlib import Path

missing = [name for name in ("CORNERS", "CONSTRAINTS", "RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES") if name not in os.environ]
if missing:
    sys.exit(f"not set: {' '.join(missing)}")
sys.stdout.write(Path(os.environ.get("FAKE_OPENROAD_LOG", Path(__file__).parent / "flow_slack_known.log")).read_text())
sys.exit(int(os.environ.get("FAKE_OPENROAD_EXIT", "0")))
