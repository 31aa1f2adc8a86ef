#!/usr/bin/env python3
"""Current-bias mode on transistors at 25 and 125 C (and -40 C with --cold) with the mobility law on, at the codes that the trim on the model chose at this corner."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import frontend_run  # noqa: E402
import hall_tctrim  # noqa: E402
import tcmodel  # noqa: E402
from frontend_run import OPTIONS, RunError  # noqa: E402

TARGET_MV_PER_MT = 8.16
FIELD_MT = 10.0
NAMES = ("tcspin_out_low", "tcspin_out_high", "tcspin_va_span")
RUNS = (("room", hall_tctrim.ROOM_C), ("hot", hall_tctrim.HOT_C))
COLD_RUN = ("cold", hall_tctrim.COLD_C)

BODY = f"""\
* -{FIELD_MT:g} mT for frame 0, +{FIELD_MT:g} mT from frame 1
vb b 0 pwl(0 {-FIELD_MT:g} {{t_run+t_frame+0.5u}} {-FIELD_MT:g} {{t_run+t_frame+0.6u}} {FIELD_MT:g})

.csparam t_run={{t_run}}
{OPTIONS}

.control
option temp = {{temp}}
{frontend_run.read_lines(("low", "high"))}
save v(out) v(outref) v(xfe.xcore.va)
tran 50n $&stop 0 500n uic

* held output of frames 0 and 1, and va's widest step from the first running edge on
let dout = v(out) - v(outref)
meas tran out_low find dout at=$&low_at
meas tran out_high find dout at=$&high_at
let swing = abs(v(xfe.xcore.va) - v(outref))
meas tran va_span max swing from=$&t_run to=$&stop
echo "tcspin_out_low = $&out_low"
echo "tcspin_out_high = $&out_high"
echo "tcspin_va_span = $&va_span"
.endc
.end
"""


def sensitivity(out_low, out_high, field_mt=FIELD_MT):
    """Held outputs in volts at -field_mt and +field_mt, in mV/mT."""
    sens = (out_high - out_low) / (2 * field_mt) * 1e3
    if not sens > 0:
        raise RunError(f"sensitivity {sens:.5g} mV/mT is not positive: field or output swapped")
    return sens


def model_tc_error_pct(model_ratio, transistor_ratio):
    """The model's S(125 C)/S(25 C) against the transistors' at the same codes, in percent."""
    if not model_ratio > 0 or not transistor_ratio > 0:
        raise RunError(f"ratios {model_ratio:g} and {transistor_ratio:g} must both be positive")
    return abs(model_ratio / transistor_ratio - 1) * 100


def deck_text(temp, circuit, codes):
    title = (f"tcspin: whole front end in current mode at {temp:g} C, gain {codes['gain']}, tc {codes['tc']}, "
             f"rs {codes['rs']}, field -{FIELD_MT:g} then +{FIELD_MT:g} mT")
    params = frontend_run.run_params(codes["gain"], imode=1, tc_code=codes["tc"], rs_code=codes["rs"], tc_hall=1)
    return frontend_run.deck_text(title, circuit, params, BODY.replace("{temp}", f"{temp:g}"))


def main(cold=False):
    runs_at = RUNS + ((COLD_RUN,) if cold else ())
    try:
        header, netlist, folder = frontend_run.signoff_paths()
        frontend_run.write_spiceinit(folder, frontend_run.osdi_files())
        circuit = frontend_run.circuit(folder, header, netlist)

        # the codes from the trim on the model, with the model's own hot ratio there
        blocks, cpu = tcmodel.run_blocks(folder, header, netlist)
        print(f"blocks_cpu_s = {cpu:.1f}")
        model = tcmodel.Model(folder, blocks)
        codes = hall_tctrim.trim(model)
        for key in ("rs", "tc", "gain"):
            print(f"{key}_code = {codes[key]}")
        model_sens = {temp: model(temp, codes["tc"], codes["rs"], (codes["gain"],))[codes["gain"]]
                      for _, temp in runs_at}
        model_ratio = hall_tctrim.hot_ratio(model_sens[hall_tctrim.ROOM_C], model_sens[hall_tctrim.HOT_C])
        print(f"model_sens_25c_mv_per_mt = {model_sens[hall_tctrim.ROOM_C]:.5f}")
        print(f"model_hot_ratio = {model_ratio:.6f}", flush=True)

        # both temperatures side by side
        with ThreadPoolExecutor(max_workers=len(runs_at)) as pool:
            runs = {name: pool.submit(frontend_run.run_deck, folder, f"tcspin_{name}",
                                      deck_text(temp, circuit, codes), NAMES)
                    for name, temp in runs_at}
            results = {name: run.result() for name, run in runs.items()}
        sens = {}
        span = 0.0
        for name, (values, retries, cpu) in results.items():
            sens[name] = sensitivity(values["tcspin_out_low"], values["tcspin_out_high"])
            span = max(span, values["tcspin_va_span"])
            print(f"sens_{name}_mv_per_mt = {sens[name]:.5f}")
            print(f"va_span_{name}_v = {values['tcspin_va_span']:.4f}")
            print(f"retries_{name} = {retries}")
            print(f"cpu_s_{name} = {cpu:.1f}", flush=True)
        ratio = hall_tctrim.hot_ratio(sens["room"], sens["hot"])
        error_pct = model_tc_error_pct(model_ratio, ratio)
        spread = hall_tctrim.sens_tc_pct({temp: sens[name] for name, temp in runs_at}) if cold else None
    except (RunError, hall_tctrim.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"hot_ratio = {ratio:.6f}")
    print(f"sens_25c_mv_per_mt = {sens['room']:.5f}")
    print(f"sens_hot_pct = {abs(ratio - 1) * 100:.4f}")
    print(f"va_span_v = {span:.4f}")
    print(f"model_tc_error_pct = {error_pct:.4f}")
    if cold:
        print(f"model_sens_cold_mv_per_mt = {model_sens[hall_tctrim.COLD_C]:.5f}")
        print(f"sens_tc_pct = {spread:.4f}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--cold"]):
        sys.exit(f"usage: {sys.argv[0]} [--cold]")
    sys.exit(main(cold=sys.argv[1:] == ["--cold"]))
