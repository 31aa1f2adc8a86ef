#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import frontend_run  # noqa: E402
from frontend_run import FIXTURE, INSTANCE, OPTIONS, PLATE_OSDI, TOP, osdi_files, write_spiceinit  # noqa: E402, F401
from frontend_run import RunError as TrimError  # noqa: E402

TARGET_MV_PER_MT = 8.16
FIELD_MT = 10.0
STEP = 0.005
NOMINAL_CODE = 16
CODES = range(32)
MAX_RUNS = 5

NAMES = ("trim_out_neg", "trim_out_pos")


def sensitivity(out_neg, out_pos, field_mt=FIELD_MT):
    """OUT - OUTREF in volts at -field_mt and +field_mt, returned in mV/mT."""
    sens = (out_pos - out_neg) / (2 * field_mt) * 1e3
    if not sens > 0:
        raise TrimError(f"sensitivity {sens:.5g} mV/mT is not positive: field or output swapped")
    return sens


def relative_gain(code):
    return 1 + STEP * (code - NOMINAL_CODE)


def predict_code(sens, code=NOMINAL_CODE):
    wanted = NOMINAL_CODE + (TARGET_MV_PER_MT * relative_gain(code) / sens - 1) / STEP
    return min(max(math.floor(wanted + 0.5), CODES[0]), CODES[-1])


def nearest_code(measured):
    # a tie goes to the smaller move from the nominal code, so the order of entry never matters
    return min(measured, key=lambda code: (abs(measured[code] - TARGET_MV_PER_MT),
                                           abs(code - NOMINAL_CODE), code))


def step_size(measured):
    codes = sorted(measured)
    if len(codes) == 1:
        code = codes[0]
        return measured[code] / relative_gain(code) * STEP

    for low, high in zip(codes, codes[1:]):
        if measured[high] <= measured[low]:
            raise TrimError(f"sensitivity falls from code {low} to code {high}")
    return (measured[codes[-1]] - measured[codes[0]]) / (codes[-1] - codes[0])


def next_code(measured):
    best = nearest_code(measured)
    error = measured[best] - TARGET_MV_PER_MT
    if abs(error) <= step_size(measured) / 2:
        return None

    neighbour = best + (1 if error < 0 else -1)
    if neighbour not in CODES or neighbour in measured:
        return None
    return neighbour


def search(measure, max_runs=MAX_RUNS):
    """Call measure(code) -> mV/mT as few times as possible, return the chosen code and every value."""
    measured = {}

    def take(code):
        if len(measured) == max_runs:
            raise TrimError(f"no decision within {max_runs} runs, measured {measured}")
        measured[code] = measure(code)

    take(NOMINAL_CODE)
    code = predict_code(measured[NOMINAL_CODE])
    while code is not None:
        if code not in measured:
            take(code)
        code = next_code(measured)
    return nearest_code(measured), measured


def stimulus():
    return f"""\
* -{FIELD_MT:g} mT through frame 0, +{FIELD_MT:g} mT from the start of frame 1
vb b 0 pwl(0 {-FIELD_MT:g} {{t_run+t_frame+0.5u}} {-FIELD_MT:g} {{t_run+t_frame+0.6u}} {FIELD_MT:g})

.csparam t_run={{t_run}}
{OPTIONS}

.control
{frontend_run.read_lines(("neg", "pos"))}
save v(out) v(outref)
tran 50n $&stop 0 500n uic

let dout = v(out) - v(outref)
meas tran out_neg find dout at=$&neg_at
meas tran out_pos find dout at=$&pos_at
echo "trim_out_neg = $&out_neg"
echo "trim_out_pos = $&out_pos"
.endc
.end
"""


def deck_text(code, plate_gain, circuit, fixture=FIXTURE, instance=INSTANCE):
    title = (f"trim: whole front end at code {code}, plate_gain {plate_gain:g}, "
             f"field -{FIELD_MT:g} then +{FIELD_MT:g} mT")
    return frontend_run.deck_text(title, circuit, frontend_run.run_params(code, plate_gain), stimulus(),
                                  fixture, instance)


def parse_output(text, names=NAMES):
    return frontend_run.parse_output(text, names)


def run_ngspice(deck):
    values, _ = frontend_run.run_ngspice(deck, NAMES)
    return values


def main():
    try:
        header, netlist, folder = frontend_run.signoff_paths()
        circuit = frontend_run.circuit(folder, header, netlist)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    plate_gain = float(os.environ.get("SIGNOFF_PLATE_GAIN", "1.0"))
    runs = []

    def measure(code):
        values, retries, cpu = frontend_run.run_deck(folder, f"trim_code{code}", deck_text(code, plate_gain, circuit),
                                                     NAMES)

        runs.append(code)
        index = len(runs)
        print(f"run{index}_code = {code}")
        print(f"run{index}_out_neg_mv = {values['trim_out_neg'] * 1e3:.5f}")
        print(f"run{index}_out_pos_mv = {values['trim_out_pos'] * 1e3:.5f}")
        print(f"run{index}_retries = {retries}")
        print(f"run{index}_cpu_s = {cpu:.1f}", flush=True)
        sens = sensitivity(values["trim_out_neg"], values["trim_out_pos"])
        print(f"run{index}_sens_mv_per_mt = {sens:.5f}", flush=True)
        return sens

    try:
        write_spiceinit(folder, osdi_files())
        code, measured = search(measure)
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sens_mv_per_mt = {measured[code]:.5f}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
