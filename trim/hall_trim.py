#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

import frontend_run  # noqa: E402
import model_blocks  # noqa: E402
from frontend_run import FIXTURE, INSTANCE, OPTIONS, PLATE_OSDI, TOP, osdi_files, write_spiceinit  # noqa: E402, F401
from frontend_run import RunError as TrimError  # noqa: E402

TARGET_MV_PER_MT = 8.16
FIELD_MT = 10.0
NOMINAL_CODE = 16

NAMES = ("trim_out_neg", "trim_out_pos")


def sensitivity(out_neg, out_pos, field_mt=FIELD_MT):
    """OUT - OUTREF in volts at -field_mt and +field_mt, returned in mV/mT."""
    sens = (out_pos - out_neg) / (2 * field_mt) * 1e3
    if not sens > 0:
        raise TrimError(f"sensitivity {sens:.5g} mV/mT is not positive: field or output swapped")
    return sens


def model_sensitivities(points, field_mt=FIELD_MT):
    """Sensitivity of the model at each code from its held outputs at -field_mt and +field_mt."""
    try:
        return {code: sensitivity(values[-field_mt], values[field_mt], field_mt) for code, values in points.items()}
    except KeyError as missing:
        raise TrimError(f"the model gave no output at {missing.args[0]} mT") from None


def model_error_pct(model_sens, transistor_sens):
    """The model's slope against the transistors' at the same code, in percent."""
    if not model_sens > 0 or not transistor_sens > 0:
        raise TrimError(f"sensitivities {model_sens:g} and {transistor_sens:g} must both be positive")
    return abs(model_sens / transistor_sens - 1) * 100


def nearest_code(measured):
    # a tie goes to the smaller move from the nominal code, so the order of entry never matters
    if not measured:
        raise TrimError("no codes to choose from")
    return min(measured, key=lambda code: (abs(measured[code] - TARGET_MV_PER_MT),
                                           abs(code - NOMINAL_CODE), code))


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
        temp_c, tc_hall = model_blocks.corner_settings()
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    plate_gain = float(os.environ.get("SIGNOFF_PLATE_GAIN", "1.0"))

    try:
        write_spiceinit(folder, osdi_files())

        # the search on the model
        params, curve, cpu = model_blocks.run_blocks(folder, header, netlist)
        print(f"blocks_cpu_s = {cpu:.1f}", flush=True)
        params_file = model_blocks.write_params(folder / "hall_model.params", params, curve, temp_c,
                                                plate_gain, tc_hall)
        model = model_sensitivities(model_blocks.run_sweep(params_file, folder))
        code = nearest_code(model)
        print(f"model_sens_mv_per_mt = {model[code]:.5f}")
        print(f"model_code16_sens_mv_per_mt = {model[NOMINAL_CODE]:.5f}", flush=True)

        # the chosen code on transistors
        text = deck_text(code, plate_gain, circuit)
        values, retries, cpu = frontend_run.run_deck(folder, f"trim_code{code}", text, NAMES)
        print(f"out_neg_mv = {values['trim_out_neg'] * 1e3:.5f}")
        print(f"out_pos_mv = {values['trim_out_pos'] * 1e3:.5f}")
        print(f"retries = {retries}")
        print(f"cpu_s = {cpu:.1f}", flush=True)
        sens = sensitivity(values["trim_out_neg"], values["trim_out_pos"])
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sens_mv_per_mt = {sens:.5f}")
    print(f"code = {code}")
    print(f"model_error_pct = {model_error_pct(model[code], sens):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
