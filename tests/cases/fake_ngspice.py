#!/usr/bin/env python3
import os
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).stem
log = os.environ.get(f"FAKE_NGSPICE_{deck.upper()}", str(Path(__file__).parent / f"trim_{deck}.log"))
sys.stdout.write(Path(log).read_text())
sys.stderr.write(os.environ.get("FAKE_NGSPICE_STDERR", ""))
sys.exit(int(os.environ.get("FAKE_NGSPICE_EXIT", "0")))
