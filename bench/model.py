#!/usr/bin/env python3
"""Real-number model at the signoff corner: nonlinearity over +-15 mT, and its sensitivity against one whole-circuit run."""
import sys

import frontend_run
import model_blocks
from frontend_run import OPTIONS, RunError

NOMINAL_CODE = 16
FIELD_MT = 10

# the whole circuit runs one frame at +10 mT, and both sides give the sensitivity as
# the held output of that frame over the field. the residual offset, 1 to 2 uV at the
# corners, is 0.1 to 0.2 % of the 816 uV at the plate
BODY = f"""\
vb b 0 dc {FIELD_MT}

.csparam t_run={{t_run}}
{OPTIONS}

.control
{frontend_run.read_lines(("field",))}
save v(out) v(outref)
tran 50n $&stop 0 500n uic
let dout = v(out) - v(outref)
meas tran out_field find dout at=$&field_at
echo "model_out_field = $&out_field"
.endc
.end
"""


def sensitivity(out, field_mt=FIELD_MT):
    """Held output (V) of a frame at field_mt, in mV/mT."""
    sens = out / field_mt * 1e3
    if not sens > 0:
        raise RunError(f"sensitivity {sens:.5g} mV/mT is not positive: field or output swapped")
    return sens


def agreement_pct(model_sens, transistor_sens):
    """The model's sensitivity against the transistors', in percent."""
    if not transistor_sens > 0 or not model_sens > 0:
        raise RunError(f"sensitivities {model_sens:g} and {transistor_sens:g} must both be positive")
    return abs(model_sens / transistor_sens - 1) * 100


def worst_code(values):
    """The code with the largest value, the lower code on a tie."""
    if not values:
        raise RunError("no codes to compare")
    return max(sorted(values), key=lambda code: values[code])


def main(model_only=False):
    try:
        header, netlist, folder = frontend_run.signoff_paths()
        temp_c, tc_hall = model_blocks.corner_settings()
        frontend_run.write_spiceinit(folder, frontend_run.osdi_files())

        # block runs and the model
        params, curve, cpu = model_blocks.run_blocks(folder, header, netlist)
        print(f"bias_v = {min(params[f'bias{phase}'] for phase in range(4)):.5f}")
        print(f"ref_v = {params['ref']:.5f}")
        print(f"inamp_gain16 = {params['gain16']:.4f}")
        print(f"tau_va_ns = {params['tau_va'] * 1e9:.1f}")
        print(f"avg_gain = {params['avg_gain']:.5f}")
        print(f"avg_offset_mv = {params['avg_offset'] * 1e3:.4f}")
        print(f"blocks_cpu_s = {cpu:.1f}", flush=True)
        params_file = model_blocks.write_params(folder / "hall_model.params", params, curve, temp_c, 1.0, tc_hall)
        points = model_blocks.run_sweep(params_file, folder)

        nonlinear = {code: model_blocks.nonlinearity(points[code]) for code in points}
        code = worst_code(nonlinear)
        print(f"nonlin_code{NOMINAL_CODE}_pct_fs = {nonlinear[NOMINAL_CODE]:.6f}")
        print(f"nonlin_worst_code = {code}")
        print(f"nonlin_pct_fs = {nonlinear[code]:.6f}", flush=True)
        model_sens = sensitivity(points[NOMINAL_CODE][FIELD_MT])
        print(f"model_sens_mv_per_mt = {model_sens:.5f}", flush=True)
        if model_only:
            return 0

        # one whole-circuit run
        circuit = frontend_run.circuit(folder, header, netlist)
        title = f"model: whole front end at code {NOMINAL_CODE}, one frame at +{FIELD_MT} mT"
        text = frontend_run.deck_text(title, circuit, frontend_run.run_params(NOMINAL_CODE), BODY)
        values, retries, cpu = frontend_run.run_deck(folder, "model_transistors", text, ("model_out_field",))
        print(f"transistor_retries = {retries}")
        print(f"transistor_cpu_s = {cpu:.1f}")
        transistor_sens = sensitivity(values["model_out_field"])
        print(f"transistor_sens_mv_per_mt = {transistor_sens:.5f}")
        print(f"sens_error_pct = {agreement_pct(model_sens, transistor_sens):.4f}")
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--model-only"]):
        sys.exit(f"usage: {sys.argv[0]} [--model-only]")
    sys.exit(main(model_only=sys.argv[1:] == ["--model-only"]))
