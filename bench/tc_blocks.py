"""Block runs of the current-bias mode at one temperature, and the model's parameter file from them."""
from pathlib import Path

import frontend_run
import model_blocks
from frontend_run import RunError

TC_CODES = range(64)
RS_CODES = range(4)
TC_NOMINAL = 10
RS_NOMINAL = 1
FIELD_MT = 10

# enables of the four phase matrices: bh contact, bl contact and sense pair a or b
PHASES = ((1, 3, "a"), (2, 4, "b"), (3, 1, "a"), (4, 2, "b"))


def matrix_lines(phase):
    """A0 in current mode driving the plate through hall_spin held in one phase."""
    high, low, pair = PHASES[phase]
    enables = ["vdd" if contact == high else "0" for contact in range(1, 5)]
    enables += ["vdd" if contact == low else "0" for contact in range(1, 5)]
    enables += ["vdd", "0"] if pair == "a" else ["0", "vdd"]
    contacts = " ".join(f"p{phase}c{contact}" for contact in range(1, 5))
    return f"""\
iib{phase} vdd ib{phase} dc 10u
xa0{phase} vdd 0 vref bhs{phase} bha{phase} ib{phase} vset bls{phase} im hall_biasbuf
vpl{phase} bha{phase} bh{phase} dc 0
xspin{phase} vdd 0 bh{phase} bhs{phase} inp{phase} inn{phase} {contacts}
+ {" ".join(enables)} bls{phase} im rs0 rs1 hall_spin
nplate{phase} {contacts} b plate_model
cinp{phase} inp{phase} 0 2p
cinn{phase} inn{phase} 0 2p
"""


def decoded_pins(prefix, source, bits):
    """Pins prefix0.. at the bits of the level on source, so that one DC sweep of source
    steps through the codes from the solution before."""
    lines = [f"v{source} {source} 0 dc 0"]
    for bit in range(bits):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines.append(f"b{prefix}{bit} {prefix}{bit} 0 v = supply * (floor(v({source}) / {low} + 1e-3)"
                     f" - 2 * floor(v({source}) / {high} + 1e-3))")
    return "\n".join(lines)


def bias_deck(temp):
    """V_set at every tc code, the sense resistor at every rs code, and the plate and A0 in
    each phase at the nominal codes, at temp."""
    matrices = "\n".join(matrix_lines(phase) for phase in range(4))
    return f"""\
.options method=gear reltol=1e-4
.param supply={{vdd}}
.csparam supply={{vdd}}

vdd vdd 0 dc {{vdd}}
vref vref 0 dc 2.0
vb b 0 dc 0
vim im 0 dc {{vdd}}

* code pins from one swept level each
{decoded_pins("tc", "tccode", 6)}
{decoded_pins("rs", "rscode", 2)}

* divider tap from the reference buffer, v_set filter in
iibr vdd ibr dc 10u
xref vdd 0 vref ref ibr vq hall_refbuf
xtc vdd 0 vq vset tc0 tc1 tc2 tc3 tc4 tc5 vdd hall_tcset

.model plate_model hall_plate tc_res=1 tc_hall=0 noise=0 plate_gain=1
{matrices}
.control
option temp = {temp}

* v_set at every tc code, r_s at its nominal code
alter vrscode dc = {RS_NOMINAL}
dc vtccode 0 63 1
let vset_code = v(vset)
set tc_plot = $curplot

* sense resistor below each tap, at the nominal tc code
alter vtccode dc = {TC_NOMINAL}
dc vrscode 0 3 1
let rs_code = v(bls0) / abs(i(vpl0))
set rs_plot = $curplot

* plate and a0 in each phase, field from -10 to +10 mT at the nominal codes
alter vrscode dc = {RS_NOMINAL}
dc vb -{FIELD_MT} {FIELD_MT} {2 * FIELD_MT}
{model_blocks.PLATE_LINES}let plate_current = mean(abs(i(vpl0)))
let a0_loop = mean(v(bls0)) / mean(v(vset))
let plate_r0 = bias0 / mean(abs(i(vpl0)))
let plate_r1 = bias1 / mean(abs(i(vpl1)))
let plate_r2 = bias2 / mean(abs(i(vpl2)))
let plate_r3 = bias3 / mean(abs(i(vpl3)))
let bh_level0 = mean(v(bh0))
let bh_level1 = mean(v(bh1))
let bh_level2 = mean(v(bh2))
let bh_level3 = mean(v(bh3))
set bias_plot = $curplot

* printed last, from the const plot, as the model's in-amp run does
setplot const
foreach name plate_current a0_loop bias0 bias1 bias2 bias3 plate_r0 plate_r1 plate_r2 plate_r3 hall_factor0 hall_factor1 hall_factor2 hall_factor3 sense_cm bh_level0 bh_level1 bh_level2 bh_level3
  let value = {{$bias_plot}}.$name
  echo "$name = $&value"
end
let vset_code = {{$tc_plot}}.vset_code
let rs_code = {{$rs_plot}}.rs_code
let index = 0
while index < 64
  let value = vset_code[index]
  echo "vset$&index = $&value"
  let index = index + 1
end
let index = 0
while index < 4
  let value = rs_code[index]
  echo "rs$&index = $&value"
  let index = index + 1
end
.endc
.end
"""


BIAS_NAMES = (("plate_current", "a0_loop", "sense_cm")
              + tuple(f"{name}{phase}" for name in ("bias", "plate_r", "hall_factor", "bh_level") for phase in range(4))
              + tuple(f"vset{code}" for code in TC_CODES) + tuple(f"rs{code}" for code in RS_CODES))


def inamp_deck(sense_cm, temp, codes):
    """The model's in-amp run at temp over the given codes, at the current mode's common mode."""
    body = model_blocks.INAMP_DECK.format(sense_cm=sense_cm, span=model_blocks.CURVE_SPAN,
                                          step=model_blocks.CURVE_STEP)
    first, last = codes[0], codes[-1]
    for old, new in ((".control\n", f".control\noption temp = {temp}\n"),
                     ("let code = 0\nwhile code < 32\n", f"let code = {first}\nwhile code < {last + 1}\n"),
                     ("let index = 0\nwhile index < 32\n", f"let index = {first}\nwhile index < {last + 1}\n")):
        if body.count(old) != 1:
            raise RunError(f"the in-amp deck holds {old.strip()!r} {body.count(old)} times, expected once")
        body = body.replace(old, new)
    return body


def averager_deck(temp):
    """The model's averager run in current mode at temp."""
    body = model_blocks.AVERAGER_DECK.format(
        signal=model_blocks.AVERAGER_SIGNAL, offset=model_blocks.AVERAGER_OFFSET,
        twice=2 * model_blocks.AVERAGER_SIGNAL, pattern=model_blocks.averager_pattern(),
        fixture=model_blocks.AVERAGER_FIXTURE)
    for old, new in ((f'.include "{model_blocks.AVERAGER_FIXTURE}"\n',
                      f'.include "{model_blocks.AVERAGER_FIXTURE}"\n.param imode=1\n'),
                     (".control\n", f".control\noption temp = {temp}\n")):
        if body.count(old) != 1:
            raise RunError(f"the averager deck holds {old.strip()!r} {body.count(old)} times, expected once")
        body = body.replace(old, new)
    return body


def run_temperature(folder, header, netlist, name, temp, codes):
    """Block runs at one temperature. Returns the parameters, the transfer curve and the CPU seconds."""
    folder = Path(folder)
    spent = 0.0

    text = model_blocks.block_deck(f"tcmodel: bias amplifier in current mode, tcset, matrix and plate at {temp} C",
                                   header, netlist, bias_deck(temp))
    (folder / f"tc_bias_{name}.sp").write_text(text)
    bias, cpu = frontend_run.run_ngspice(folder / f"tc_bias_{name}.sp", BIAS_NAMES)
    spent += cpu

    curve_folder = folder / f"inamp_{name}"
    curve_folder.mkdir(exist_ok=True)
    text = model_blocks.block_deck(f"tcmodel: in-amp at {temp} C, current mode's common mode", header, netlist,
                                   inamp_deck(bias["sense_cm"], temp, codes))
    (curve_folder / "tc_inamp.sp").write_text(text)
    (curve_folder / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    gains = tuple(f"gain{code}" for code in codes)
    inamp, cpu = frontend_run.run_ngspice(curve_folder / "tc_inamp.sp", gains + ("ref", "tau_va"))
    spent += cpu
    curve = model_blocks.read_curve(curve_folder / "inamp_curve.txt")

    text = model_blocks.block_deck(f"tcmodel: averager in current mode at {temp} C", header, netlist,
                                   averager_deck(temp))
    (folder / f"tc_avg_{name}.sp").write_text(text)
    averager, cpu = frontend_run.run_ngspice(folder / f"tc_avg_{name}.sp", ("avg_gain", "avg_offset"))
    spent += cpu

    params = dict(bias)
    params.update(inamp)
    params.update(averager)
    for key, value in params.items():
        if key != "avg_offset" and not value > 0:
            raise RunError(f"block run at {temp} C gave {key} = {value:g}, expected a positive value")
    return params, curve, spent


def write_params(path, blocks, temp, tc, rs, magnet_ppm=0.0, plate_gain=1.0):
    """The model's parameter file in current mode at temp for the given tc and rs codes.

    blocks maps each temperature to its (parameters, curve). Gains of the codes that ran only at
    25 C are scaled by code 16's gain at temp."""
    params, curve = blocks[temp]
    room, _ = blocks[25.0]
    gain16 = params["gain16"]
    lines = [f"temp_c {temp:.6g}", f"plate_gain {plate_gain:.6g}", "tc_hall 1", "imode 1",
             f"magnet_ppm {magnet_ppm:.6g}",
             f"vset {params[f'vset{tc}']:.9e}", f"rs {params[f'rs{rs}']:.9e}", f"a0_loop {params['a0_loop']:.9e}"]
    lines += [f"{name}{phase} {params[f'{name}{phase}']:.9e}" for name in ("plate_r", "hall_factor")
              for phase in range(4)]
    lines += [f"{name} {params[name]:.9e}" for name in ("ref", "tau_va", "avg_gain", "avg_offset")]
    for code in range(32):
        gain = params.get(f"gain{code}", room[f"gain{code}"] * gain16 / room["gain16"])
        lines.append(f"gain{code} {gain:.9e}")
    for vin, out in curve:
        lines += [f"curve_in {vin:.9e}", f"curve_out {out:.9e}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return path
