#!/usr/bin/env python3
"""Electronic gain at -40, 25 and 125 C from one frame pair at -10 and +10 mT, one ngspice run a temperature.

ss_cold runs -40 and 25 C and ss_hot 25 and 125 C, since the two corners differ only in temperature."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import frontend_run
from frontend_run import OPTIONS, PLATE_UV_PER_MT, RunError

TEMPERATURES = (("cold", -40), ("room", 25), ("hot", 125))

# ss_cold and ss_hot share process, supply and passives, and differ only in the
# temperature that this bench steps itself. each covers its own end of the range
# against 25 C, so the ss process and supply get -40 to 125 C once
HALVES = {"ss_cold": ("cold", "room"), "ss_hot": ("room", "hot")}

FIELD_MT = 10.0
NAMES = ("drift_out_low", "drift_out_high")

BODY = f"""\
* -{FIELD_MT:g} mT for frame 0, +{FIELD_MT:g} mT from frame 1
vb b 0 pwl(0 {-FIELD_MT:g} {{t_run+t_frame+0.5u}} {-FIELD_MT:g} {{t_run+t_frame+0.6u}} {FIELD_MT:g})

.csparam t_run={{t_run}}
{OPTIONS}

.control
option temp = {{temp}}
{frontend_run.read_lines(("low", "high"))}
save v(out) v(outref)
tran 50n $&stop 0 500n uic

* held output of frames 0 and 1, read in the next frame while a5 holds
let dout = v(out) - v(outref)
meas tran out_low find dout at=$&low_at
meas tran out_high find dout at=$&high_at
echo "drift_out_low = $&out_low"
echo "drift_out_high = $&out_high"
.endc
.end
"""


def gain(out_low, out_high, field_mt=FIELD_MT):
    """Chain gain from the plate terminals, from the held outputs at -field_mt and +field_mt in volts."""
    value = (out_high - out_low) / (2 * field_mt * PLATE_UV_PER_MT * 1e-6)
    if not value > 0:
        raise RunError(f"gain {value:.5g} is not positive: field or output swapped")
    return value


def temperatures(corner):
    """The (name, temperature) pairs that a corner runs."""
    names = HALVES.get(corner, tuple(name for name, _ in TEMPERATURES))
    return tuple((name, temp) for name, temp in TEMPERATURES if name in names)


def drift_pct(gains, ends=("cold", "hot")):
    """Largest abs(G(T)/G(25 C) - 1) in percent over the given ends, with each end's figure."""
    missing = [name for name in ("room", *ends) if name not in gains]
    if missing:
        raise RunError(f"no gain at {', '.join(missing)}")
    drifts = {name: abs(gains[name] / gains["room"] - 1) * 100 for name in ends}
    return max(drifts.values()), drifts


def deck_text(temp, circuit):
    title = f"drift: whole front end at {temp} C, field -{FIELD_MT:g} then +{FIELD_MT:g} mT"
    return frontend_run.deck_text(title, circuit, frontend_run.run_params(), BODY.replace("{temp}", str(temp)))


def main():
    try:
        header, netlist, folder = frontend_run.signoff_paths()
        circuit = frontend_run.circuit(folder, header, netlist)
        frontend_run.write_spiceinit(folder, frontend_run.osdi_files())
        corner = os.environ.get("SIGNOFF_CORNER", "")
        steps = temperatures(corner)
        print(f"temperature_runs = {len(steps)}")

        # side by side, since drift's serial chain of three runs set CI's wall time once the
        # trim search ran on the model
        with ThreadPoolExecutor(max_workers=len(steps)) as pool:
            runs = {name: pool.submit(frontend_run.run_deck, folder, f"drift_{name}", deck_text(temp, circuit), NAMES)
                    for name, temp in steps}
            results = {name: run.result() for name, run in runs.items()}
        gains = {}
        for name, (values, retries, cpu) in results.items():
            gains[name] = gain(values["drift_out_low"], values["drift_out_high"])
            print(f"gain_{name} = {gains[name]:.5f}")
            print(f"retries_{name} = {retries}")
            print(f"cpu_s_{name} = {cpu:.1f}", flush=True)
        worst, ends = drift_pct(gains, tuple(name for name, _ in steps if name != "room"))
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in ends.items():
        print(f"drift_{name}_pct = {value:.4f}")
    print(f"gain_drift_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
