#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

# ladder of the stand-in chain: 1 % low at code 16, 0.5 % a step, 1.2 mV output offset
deck = Path(sys.argv[-1]).read_text()
title = deck.splitlines()[0]
print("Circuit: " + title)

# block runs of the model: plate bias 2.0 V and the same ladder in the in-amp
if title.startswith("model: bias"):
    for phase in range(4):
        print(f"bias{phase} = 2.0")
        print(f"hall_factor{phase} = 1.0")
    print("sense_cm = 1.0")
    sys.exit(0)
if title.startswith("model: in-amp"):
    for code in range(32):
        print(f"gain{code} = {99 * (1 + 0.005 * (code - 16)):.6g}")
    print("ref = 1.5")
    print("tau_va = 1e-9")
    rows = [f"{step * 0.25e-3:.6e} {99 * step * 0.25e-3:.6e}" for step in range(-36, 37)]
    Path("inamp_curve.txt").write_text("v-sweep curve\n" + "\n".join(rows) + "\n")
    sys.exit(0)
if title.startswith("model: averager"):
    print("avg_gain = 1.0")
    print("avg_offset = 0.0")
    sys.exit(0)

code, plate_gain = re.search(r"^\.param trim_code=(\d+) plate_gain=(\S+) supply_start=0 run=1$", deck, re.M).groups()
sens = 8.16 * 0.99 * float(plate_gain) * (1 + 0.005 * (int(code) - 16))
out_neg = 1.2e-3 - sens * 1e-2
out_pos = 1.2e-3 + sens * 1e-2

mode = os.environ.get("TRIM_STUB", "ladder")
if mode == "swapped":
    out_neg, out_pos = out_pos, out_neg
print("No. of Data Rows : 10039")
if mode == "abort":
    print("doAnalyses: TRAN:  Timestep too small; time = 1.10e-04, timestep = 1.25e-21")
    print("tran simulation(s) aborted")
    print("trim_out_neg = ")
    print("trim_out_pos = ")
    sys.exit(0)
print(f"trim_out_neg = {out_neg:.6g}")
print(f"trim_out_pos = {out_pos:.6g}")
if mode == "exit":
    sys.exit(1)
