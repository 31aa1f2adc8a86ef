#!/usr/bin/env python3
"""Whole front end from reset: a frame at 0 mT and one at +10 mT, averaged output and switch ordering."""
import math
import os
import sys

import frontend_run
import spin_edges
from frontend_run import OPTIONS, PLATE_UV_PER_MT, T_FRAME, RunError

FIELD_MT = 10.0
NAMES = ("spin_out_f0", "spin_out_f1", "spin_valid", "spin_isupply", "spin_iplate")
ENABLES = ("ebh1 ebh2 ebh3 ebh4 ebl1 ebl2 ebl3 ebl4 esa esb az th "
           "lva0 lva1 lva2 lva3 lref0 lref1 lref2 lref3 rref0 rref1 rref2 rref3 rsn0 rsn1 rsn2 rsn3").split()

BODY = f"""\
* field steps at the start of frame 1
vb b 0 pwl(0 0 {{t_run+t_frame+0.5u}} 0 {{t_run+t_frame+0.6u}} {FIELD_MT:g})

.csparam t_run={{t_run}}
.csparam t_frame_s={{t_frame}}
{OPTIONS}

.control
{frontend_run.read_lines(("zero", "field"))}
let supply_from = t_run + t_frame_s
let supply_to = t_run + 2*t_frame_s
save v(out) v(outref) v(valid) v(clk) v(b) v(xfe.xcore.va) v(xfe.xcore.bh) v(xfe.xcore.bhs)
+ i(vdd) i(vddd) i(vc1) i(vc2) i(vc3) i(vc4) v(xfe.ph0) v(xfe.ph1) v(xfe.ph2) v(xfe.ph3)
+ {" ".join(f"v(xfe.xcore.{name})" for name in ENABLES)}
tran 50n $&stop 0 500n uic

* held output of frames 0 and 1, read in the next frame while a5 holds. the field
* steps at the frame boundary, so frame 1 is a whole frame at +10 mT
let dout = v(out) - v(outref)
meas tran out_f0 find dout at=$&zero_at
meas tran out_f1 find dout at=$&field_at
meas tran valid_end find v(valid) at=$&field_at

* supply current over frame 1, and the plate current that is taken from it
let iplate = (abs(i(vc1)) + abs(i(vc2)) + abs(i(vc3)) + abs(i(vc4))) / 2
let isupply = -i(vdd) - i(vddd)
meas tran isup avg isupply from=$&supply_from to=$&supply_to
meas tran iplt avg iplate from=$&supply_from to=$&supply_to
echo "spin_out_f0 = $&out_f0"
echo "spin_out_f1 = $&out_f1"
echo "spin_valid = $&valid_end"
echo "spin_isupply = $&isup"
echo "spin_iplate = $&iplt"

* enables and phases for the ordering check, and the waveforms to read
set wr_singlescale
set wr_vecnames
wrdata spin_edges.txt v(clk) v(xfe.ph0) v(xfe.ph1) v(xfe.ph2) v(xfe.ph3)
+ {" ".join(f"v(xfe.xcore.{name})" for name in ENABLES)}
wrdata spin_waves.txt v(clk) v(b) v(out) v(outref) v(xfe.xcore.va) v(xfe.xcore.bh) v(xfe.xcore.bhs)
.endc
.end
"""


def figures(values, field_mt=FIELD_MT):
    """Rows of the run from the held outputs (V) of frames 0 and 1 and the currents (A) over frame 1."""
    try:
        step = values["spin_out_f1"] - values["spin_out_f0"]
        gain = step / (field_mt * PLATE_UV_PER_MT * 1e-6)
        if not gain > 0:
            raise RunError(f"chain gain {gain:.5g} is not positive: field or output swapped")
        return {
            "out_0mt_mv": values["spin_out_f0"] * 1e3,
            "out_10mt_mv": values["spin_out_f1"] * 1e3,
            "chain_gain": gain,
            "sens_mv_per_mt": step / field_mt * 1e3,
            "offset_uv": abs(values["spin_out_f0"]) / gain * 1e6,
            "idd_ma": (values["spin_isupply"] - values["spin_iplate"]) * 1e3,
            "plate_ma": values["spin_iplate"] * 1e3,
            "valid_v": values["spin_valid"],
        }
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} was not measured") from None


def held_median(time, values):
    """Median of a waveform over its time span, each sample weighted by the time it stands for."""
    weights = [((time[min(k + 1, len(time) - 1)] - time[max(k - 1, 0)]) / 2) for k in range(len(time))]
    half = sum(weights) / 2
    total = 0.0
    for value, weight in sorted(zip(values, weights)):
        total += weight
        if total >= half:
            return value
    raise ValueError("empty window")


def out_glitch(waves, enables, after, vdd):
    """Largest excursion (mV) of OUT - OUTREF from its held value over the windows in which
    A5 holds (th low) that begin after the given time, the last one clipped at the end of the run."""
    missing = [name for name, table in (("out", waves), ("outref", waves), ("th", enables)) if name not in table]
    if missing:
        raise ValueError(f"signals missing: {missing}")
    time, level = enables["time"], enables["th"]
    if len(time) != len(level) or len(waves["time"]) != len(waves["out"]) or len(waves["out"]) != len(waves["outref"]):
        raise ValueError("columns of unequal length")
    samples = list(zip(waves["time"], waves["out"], waves["outref"]))
    if not all(math.isfinite(value) for value in [*level, *(value for sample in samples for value in sample)]):
        raise ValueError("a sample is not finite")

    half = vdd / 2
    windows = []
    start = time[0] if level[0] < half else spin_edges.crossing(time, level, half, False, time[0], math.inf)
    while start is not None:
        end = spin_edges.crossing(time, level, half, True, start, math.inf)
        windows.append((start, time[-1] if end is None else end))
        start = None if end is None else spin_edges.crossing(time, level, half, False, end, math.inf)
    windows = [(begin, end) for begin, end in windows if begin >= after]
    if not windows:
        raise ValueError(f"A5 never holds after {after * 1e6:.1f} us")

    worst = 0.0
    for begin, end in windows:
        inside = [(moment, out - ref) for moment, out, ref in samples if begin <= moment <= end]
        if len(inside) < 2:
            raise ValueError(f"no samples in the hold window at {begin * 1e6:.3f} us")
        moments, values = zip(*inside)
        held = held_median(moments, values)
        worst = max(worst, max(abs(value - held) for value in values))
    return worst * 1e3


def deck_text(circuit):
    return frontend_run.deck_text("spin: whole front end from reset, a frame at 0 mT and one at +10 mT",
                                  circuit, frontend_run.run_params(), BODY)


def main():
    try:
        header, netlist, folder = frontend_run.signoff_paths()
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except (RunError, KeyError, ValueError) as error:
        print(f"error: supply levels or signoff paths missing: {error}", file=sys.stderr)
        return 2
    try:
        circuit = frontend_run.circuit(folder, header, netlist)
        frontend_run.write_spiceinit(folder, frontend_run.osdi_files())
        values, retries, cpu = frontend_run.run_deck(folder, "spin", deck_text(circuit), NAMES)
        rows = figures(values)
        columns = spin_edges.read_table(folder / "spin_edges.txt")
        gap, delay, order = spin_edges.ordering(columns, spin_edges.T_RUN, vdd, vddd)
        faults = spin_edges.phase_faults(columns, spin_edges.T_RUN, vddd, frames=2)
        waves = spin_edges.read_table(folder / "spin_waves.txt")
        glitch = out_glitch(waves, columns, spin_edges.T_RUN + T_FRAME, vdd)
    except (RunError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in rows.items():
        print(f"{name} = {value:.6g}")
    print(f"min_gap_ns = {gap:.3f}")
    print(f"matrix_delay_ns = {delay:.3f}")
    print(f"plate_order_ns = {order:.3f}")
    print(f"phase_faults = {faults}")
    print(f"out_glitch_mv = {glitch:.3f}")
    print(f"retries = {retries}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
