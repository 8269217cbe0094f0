#!/usr/bin/env python3
import subprocess
import sys
import tempfile
from pathlib import Path

BLOCKS = ["opamp", "v2i", "vcmref", "bias", "csc", "swdrv", "otrim", "tia"]

gen = Path(__file__).resolve().parent
committed = gen.parent
failed = []
with tempfile.TemporaryDirectory() as folder:
    for block in BLOCKS:
        name = "komtrim_%s" % block
        subprocess.run([sys.executable, str(gen / ("%s.py" % name)), folder], check=True)
        fresh = Path(folder) / ("%s.sch" % name)
        current = committed / ("%s.sch" % name)
        if not current.exists() or fresh.read_bytes() != current.read_bytes():
            failed.append(name)

for name in failed:
    print("xschem/%s.sch differs from what xschem/gen/%s.py writes" % (name, name))
if failed:
    sys.exit(1)
print("%d schematics match their scripts" % len(BLOCKS))
