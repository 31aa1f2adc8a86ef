"""Block runs of the transistor netlists that give the real-number model its parameters, and the model's sweep in Icarus."""
import math
import os
import subprocess
from pathlib import Path

import frontend_run
from frontend_run import RunError

ROOT = Path(__file__).resolve().parent.parent
MODEL_VVP = ROOT / "build" / "model" / "hall_model_tb.vvp"
AVERAGER_FIXTURE = ROOT / "bench" / "blocks" / "avg_fixture.inc"

CODES = range(32)
FIELD_MAX_MT = 15
CURVE_SPAN = 9e-3
CURVE_STEP = 0.25e-3

PLATE_SENSITIVITY = 40.8e-6

# va - ref of the averager runs, before demodulation: the field part and the plate
# offset part, which the four phases carry with the signs (-, +, +, -)
AVERAGER_SIGNAL = 0.1
AVERAGER_OFFSET = 0.5

# the field steps from -10 to +10 mT, which cancels the plate offset, and each phase's
# hall voltage is referred to the nominal one for the bias across its driven contacts.
# the matrix's loading of the sense pair makes that factor 1.0025, not 1. the lines
# read the four phase sets p0 to p3 of a dc sweep of vb over -10 and +10 mT
PLATE_LINES = f"""\
let bias0 = mean(v(p0c1) - v(p0c3))
let bias1 = mean(v(p1c2) - v(p1c4))
let bias2 = mean(v(p2c3) - v(p2c1))
let bias3 = mean(v(p3c4) - v(p3c2))
let sense_cm = mean(v(inp0) + v(inn0) + v(inp1) + v(inn1) + v(inp2) + v(inn2) + v(inp3) + v(inn3)) / 8
let nominal = 20 * {PLATE_SENSITIVITY:g}
let step0 = v(inp0) - v(inn0)
let step1 = v(inp1) - v(inn1)
let step2 = v(inp2) - v(inn2)
let step3 = v(inp3) - v(inn3)
let hall_factor0 = (step0[1] - step0[0]) / (nominal * bias0)
let hall_factor1 = (step1[1] - step1[0]) / (nominal * bias1)
let hall_factor2 = -(step2[1] - step2[0]) / (nominal * bias2)
let hall_factor3 = -(step3[1] - step3[0]) / (nominal * bias3)
"""

BIAS_DECK = f"""\
vdd vdd 0 dc {{vdd}}
vref vref 0 dc 2.0
vb b 0 dc 0
.include "{ROOT / 'bench' / 'blocks' / 'phase_matrices.inc'}"

.options method=gear reltol=1e-4

.control
dc vb -10 10 20
{PLATE_LINES}echo "bias0 = $&bias0"
echo "bias1 = $&bias1"
echo "bias2 = $&bias2"
echo "bias3 = $&bias3"
echo "hall_factor0 = $&hall_factor0"
echo "hall_factor1 = $&hall_factor1"
echo "hall_factor2 = $&hall_factor2"
echo "hall_factor3 = $&hall_factor3"
echo "sense_cm = $&sense_cm"
.endc
.end
"""

INAMP_DECK = """\
* klu, because sparse fills in under the extracted coupling capacitors
.options method=gear reltol=1e-4 klu
.csparam supply={{vdd}}

* supply, reference and the 10 uA bias lines
vdd vdd 0 dc {{vdd}}
vref vref 0 dc 2.0
iib6 vdd ib6 dc 10u
iib vdd iamp dc 10u
xref vdd 0 vref ref ib6 vq hall_refbuf

* trim pins, set by the control section. code 16 to start
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc {{vdd}}

* plate and sense switches at the sense common mode of the bias run. the step
* of vstep settles va from -5 to +5 mV at the input
vcm cm 0 dc {sense_cm:.6f}
vsig sig 0 dc 0
vstep step 0 dc 0 pwl(0 -5m 1u -5m 1.02u 5m)
ep inp_s cm vsum 0 0.5
en inn_s cm vsum 0 -0.5
esum vsum 0 sig step 1
rsp inp_s inp 2.3k
rsn inn_s inn 2.3k

* averager sampling capacitor and wiring
xcs va 0 cap_cmim w=36.5u l=36.5u
xcw va 0 cparasitic c=1p

xdut vdd 0 inp inn ref va t0 t1 t2 t3 t4 iamp hall_inamp

.control
save va ref
let gain = 0 * vector(32)
let code = 0
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = supply * (rest - 2 * floor(rest / 2))
    alter vt$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  dc vsig -5m 5m 10m
  let g = (v(va)[1] - v(va)[0]) / 10m
  set run = $curplot
  setplot const
  let gain[code] = {{$run}}.g
  destroy all
  let code = code + 1
end
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&supply
dc vsig -{span:g} {span:g} {step:g}
let curve = v(va) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata inamp_curve.txt curve
let ref_middle = v(ref)[length(v(ref)) / 2]
set curve_plot = $curplot

tran 10n 11u
let final = v(va)[length(v(va)) - 1]
meas tran start find v(va) at=0.9u
let error = abs(v(va) - final)
let level1 = 0.01 * abs(final - start)
let level2 = 0.001 * abs(final - start)
meas tran t1 when error=$&level1 fall=last from=1.1u to=10.9u
meas tran t2 when error=$&level2 fall=last from=1.1u to=10.9u
let tau_step = (t2 - t1) / ln(10)
set step_plot = $curplot

* printed last, since ngspice's notes on stderr can split a line that waits in the
* stdout buffer. a vector of another plot prints empty, so each is copied to const
setplot const
let ref_v = {{$curve_plot}}.ref_middle
let tau_va = {{$step_plot}}.tau_step
let index = 0
while index < 32
  let value = gain[index]
  echo "gain$&index = $&value"
  let index = index + 1
end
echo "ref = $&ref_v"
echo "tau_va = $&tau_va"
.endc
.end
"""

AVERAGER_DECK = """\
.options method=gear reltol=1e-4

vdd vdd 0 {{vdd}}
vref vref 0 dc 2.0
iib6 vdd ib6 dc 10u
iib vdd ib dc 10u
xref vdd 0 vref ref ib6 vq hall_refbuf

* va against ref: frame 0 at +{signal:g} V and frame 1 at -{signal:g} V of demodulated
* signal, each phase with the plate offset's {offset:g} V
vva va_src ref pwl({pattern})
rva va_src va 100

.include "{fixture}"

.control
save v(out) v(ref)
tran 10n 100u
let dout = v(out) - v(ref)
meas tran out0 find dout at=59u
meas tran out1 find dout at=99u
let avg_gain = (out0 - out1) / {twice:g}
let avg_offset = (out0 + out1) / 2
echo "avg_gain = $&avg_gain"
echo "avg_offset = $&avg_offset"
.endc
.end
"""


def averager_pattern(signal=AVERAGER_SIGNAL, offset=AVERAGER_OFFSET):
    """PWL points of va - ref for two frames, +signal then -signal, phases of 10 us."""
    points = []
    offset_signs = (-1, 1, 1, -1)
    hall_signs = (1, 1, -1, -1)
    for frame, field in enumerate((signal, -signal)):
        for phase in range(4):
            level = hall_signs[phase] * field + offset_signs[phase] * offset
            start = (4 * frame + phase) * 10
            points.append(f"{start}u {level:g}" if start == 0 else f"{start + 0.5:g}u {level:g}")
            points.append(f"{start + 10}u {level:g}")
    return " ".join(points)


def block_deck(title, header, netlist, body):
    return "\n".join([title, f'.include "{Path(header).resolve()}"', f'.include "{Path(netlist).resolve()}"', body])


def read_curve(path):
    """The in-amp's transfer curve that ngspice's wrdata wrote: (input, va - ref) pairs."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise RunError(f"no transfer curve: {error}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        curve = [(float(row[0]), float(row[1])) for row in rows]
    except (ValueError, IndexError):
        raise RunError(f"{path} holds a line that is not two numbers") from None
    if len(curve) < 2:
        raise RunError(f"{path} holds {len(curve)} points")
    for (x0, _), (x1, _) in zip(curve, curve[1:]):
        if not x1 > x0:
            raise RunError(f"{path}: input not rising at {x1:g}")
    return curve


def run_blocks(folder, header, netlist):
    """Block runs at the signoff corner. Returns the model's parameters and the CPU seconds."""
    folder = Path(folder)
    spent = 0.0

    text = block_deck("model: bias amplifier, matrix and plate in each phase", header, netlist, BIAS_DECK)
    (folder / "model_bias.sp").write_text(text)
    bias_names = tuple(f"{name}{phase}" for name in ("bias", "hall_factor") for phase in range(4))
    bias, cpu = frontend_run.run_ngspice(folder / "model_bias.sp", bias_names + ("sense_cm",))
    spent += cpu

    body = INAMP_DECK.format(sense_cm=bias["sense_cm"], span=CURVE_SPAN, step=CURVE_STEP)
    text = block_deck("model: in-amp gain over the trim codes, transfer curve and step, ref from refbuf",
                      header, netlist, body)
    (folder / "model_inamp.sp").write_text(text)
    names = tuple(f"gain{code}" for code in CODES) + ("ref", "tau_va")
    inamp, cpu = frontend_run.run_ngspice(folder / "model_inamp.sp", names)
    spent += cpu
    curve = read_curve(folder / "inamp_curve.txt")

    body = AVERAGER_DECK.format(signal=AVERAGER_SIGNAL, offset=AVERAGER_OFFSET, twice=2 * AVERAGER_SIGNAL,
                                pattern=averager_pattern(), fixture=AVERAGER_FIXTURE)
    text = block_deck("model: averager charge gain over two frames, ref from refbuf", header, netlist, body)
    (folder / "model_avg.sp").write_text(text)
    averager, cpu = frontend_run.run_ngspice(folder / "model_avg.sp", ("avg_gain", "avg_offset"))
    spent += cpu

    params = {name: bias[name] for name in bias_names}
    params.update({name: inamp[name] for name in names})
    params.update(averager)
    for name, value in params.items():
        if name != "avg_offset" and not value > 0:
            raise RunError(f"block run gave {name} = {value:g}, expected a positive value")
    return params, curve, spent


def write_params(path, params, curve, temp_c, plate_gain, tc_hall):
    """The model's parameter file, one name and value a line."""
    lines = [f"temp_c {temp_c:.6g}", f"plate_gain {plate_gain:.6g}", f"tc_hall {tc_hall:d}", "imode 0"]
    lines += [f"{name} {value:.9e}" for name, value in params.items()]
    for vin, out in curve:
        lines += [f"curve_in {vin:.9e}", f"curve_out {out:.9e}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run_sweep(params_file, folder, code_first=CODES[0], code_last=CODES[-1], field_limit=FIELD_MAX_MT, field_step=1):
    """Run the model over +-field_limit mT at every code in Icarus. Returns {code: {field_mt: out - outref}}."""
    if not MODEL_VVP.exists():
        raise RunError(f"{MODEL_VVP} is missing: run make first")
    log = Path(folder) / "model_sweep.log"
    command = ["vvp", "-n", str(MODEL_VVP), f"+model_params={Path(params_file).resolve()}",
               f"+code_first={code_first}", f"+code_last={code_last}",
               f"+field_limit={field_limit}", f"+field_step={field_step}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RunError(f"the model did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RunError(f"the model exited with {done.returncode}, see {log}")
    return parse_sweep(done.stdout, range(code_first, code_last + 1), range(-field_limit, field_limit + 1, field_step))


def parse_sweep(text, codes, fields=range(-FIELD_MAX_MT, FIELD_MAX_MT + 1)):
    points = {code: {} for code in codes}
    finished = False
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "done":
            finished = True
        elif words[0] == "point":
            try:
                code, field, out = int(words[1]), int(words[2]), float(words[3])
            except (ValueError, IndexError):
                raise RunError(f"unreadable model line: {line!r}") from None
            if code not in points or field in points[code] or not math.isfinite(out):
                raise RunError(f"unexpected model line: {line!r}")
            points[code][field] = out
    if not finished:
        raise RunError("the model's sweep did not finish")
    fields = set(fields)
    for code, values in points.items():
        if set(values) != fields:
            raise RunError(f"code {code}: the model gave {len(values)} of {len(fields)} field values")
    return points


def nonlinearity(points):
    """Largest distance of OUT from its least-squares line, in percent of the full scale.

    points maps the field in mT to OUT - OUTREF; the full scale is the line's output at the
    largest field."""
    if len(points) < 3:
        raise RunError(f"{len(points)} points are too few for a nonlinearity")
    slope, deviation = line_deviation(points)
    if not slope > 0:
        raise RunError(f"the output falls with the field (slope {slope:g}): field or output swapped")
    full_scale = slope * max(abs(field) for field in points)
    return max(abs(value) for value in deviation.values()) / full_scale * 100


def line_deviation(points):
    """Slope of the least-squares line through points (field: output), and each output's distance from it."""
    fields = sorted(points)
    count = len(fields)
    mean_field = sum(fields) / count
    mean_out = sum(points[field] for field in fields) / count
    spread = sum((field - mean_field) ** 2 for field in fields)
    slope = sum((field - mean_field) * (points[field] - mean_out) for field in fields) / spread
    return slope, {field: points[field] - mean_out - slope * (field - mean_field) for field in fields}


def corner_settings():
    """Temperature and the plate's hall coefficient switch of the signoff corner."""
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except KeyError:
        raise RunError("SIGNOFF_TEMP is not set") from None
    except ValueError:
        raise RunError(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}") from None
    tc_hall = os.environ.get("SIGNOFF_TC_HALL", "0")
    if tc_hall not in ("0", "1"):
        raise RunError(f"SIGNOFF_TC_HALL is {tc_hall!r}, expected 0 or 1")
    return temp_c, int(tc_hall)
