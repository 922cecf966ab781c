#!/usr/bin/env python3
import os
import sys
from pathlib import Path

if "-o" in sys.argv:
    image = Path(sys.argv[sys.argv.index("-o") + 1])
    image.write_text("image\n")
    sys.exit(int(os.environ.get("FAKE_IVERILOG_EXIT", "0")))

bench = Path(sys.argv[2]).stem
log = os.environ.get(f"FAKE_VVP_{bench.upper()}", str(Path(__file__).parent / f"logic_{bench}.log"))
sys.stdout.write(Path(log).read_text())
sys.exit(int(os.environ.get("FAKE_VVP_EXIT", "0")))
