"""Whole-circuit decks and their ngspice runs, for the command benches."""
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "hall_frontend.spice"
SEQUENCER = ROOT / "bench" / "seq" / "hall_seq_rtl.inc"
WRAPPER = ROOT / "bench" / "frontend_rtl.inc"
FIXTURE = ROOT / "bench" / "frontend_tb.inc"
PLATE_OSDI = ROOT / "build" / "plate" / "hall_plate.osdi"
SEQUENCER_VVP = ROOT / "build" / "seq" / "hall_seq.vvp"

INSTANCE = ("xfe vdd 0 vddd vref clk rst_n trim0 trim1 trim2 trim3 trim4 c1 c2 c3 c4 "
            "out outref valid imode tc0 tc1 tc2 tc3 tc4 tc5 rs0 rs1 hall_frontend_rtl")
# xtrtol is the truncation-error factor once XSPICE devices are in the deck. 12 in place
# of 7 saves a tenth of a run and moved the held output by 0.02 % at +10 mT at tt
SOLVER = "method=gear reltol=1e-4"
OPTIONS = f".options {SOLVER} xtrtol=12"
PLATE_UV_PER_MT = 81.6

# every frame's result is read at one instant of its hold window, 4.8 us into phase 1 of
# the next frame. A5 holds from the start of that phase, and OUT - OUTREF settles within
# 4 us of each clock edge, since REF steps there. ngspice's avg measure fails or reads 0
# over a window that holds fewer than two time points, which the 500 ns steps of a quiet
# hold can leave, so the output is interpolated at one time instead
T_PHASE = 10e-6
T_FRAME = 40e-6
READ_IN_HOLD = 4.8e-6

# now and then ngspice stops with "timestep too small" on a switching edge or early in
# the supply ramp, and any change to the circuit, however small, moves or removes the
# stop. a stopped run is repeated with 1 aF on every node, a thousandth of any drawn net,
# then with the truncation factor of 7 that the decks had before. each replaces the deck's
# options line, since a second options line left xtrtol unchanged in a trial
RETRY_OPTIONS = (f"{OPTIONS} cshunt=1e-18", f".options {SOLVER} xtrtol=7")

FATAL = re.compile(r"^\s*error\b|failed!|simulation\(s\) aborted|timestep too small",
                   re.IGNORECASE | re.MULTILINE)


class RunError(Exception):
    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def circuit(folder, header, netlist):
    """Files that a deck in folder includes for the whole front end with its rtl sequencer."""
    if not SEQUENCER_VVP.exists():
        raise RunError(f"{SEQUENCER_VVP} is missing: run make first")

    # ngspice lowers the case of a path in sim_args, so the compiled sequencer
    # is linked into the run folder and named from there
    folder = Path(folder)
    link = folder / SEQUENCER_VVP.name
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER_VVP)
    local = folder / SEQUENCER.name
    local.write_text(SEQUENCER.read_text().replace(f"$ROOT/build/seq/{SEQUENCER_VVP.name}",
                                                    f"./{SEQUENCER_VVP.name}"))
    return [Path(header), Path(netlist), TOP, local, WRAPPER]


def run_params(trim_code=16, plate_gain=1.0, imode=0, tc_code=10, rs_code=1, tc_hall=None):
    """Parameters of the fixture for a whole-circuit run from power-up, in voltage mode unless imode is 1."""
    # the crossing corners turn the plate's hall coefficient on through a corner
    # parameter, which a command bench receives in its environment
    if tc_hall is None:
        tc_hall = os.environ.get("SIGNOFF_TC_HALL", "0")
    tc_hall = str(tc_hall)
    if tc_hall not in ("0", "1"):
        raise RunError(f"SIGNOFF_TC_HALL is {tc_hall!r}, expected 0 or 1")
    return [f".param trim_code={trim_code} plate_gain={plate_gain:g} supply_start=0 run=1",
            f".param ripple=0 sense=0 t_ripple=1 t_sense=1 tc_hall={tc_hall}",
            f".param imode={imode} tc_code={tc_code} rs_code={rs_code}"]


def read_time(frame):
    """Time, in seconds after the first running edge, at which a frame's held output is read."""
    return (frame + 1) * T_FRAME + T_PHASE + READ_IN_HOLD


def read_lines(names):
    """.control lines that set name_at for frames 0, 1, ... and stop, the end of the run."""
    lines = [f"let {name}_at = t_run + {read_time(frame) * 1e6:g}e-6" for frame, name in enumerate(names)]
    lines.append(f"let stop = t_run + {read_time(len(names) - 1) * 1e6 + 0.2:g}e-6")
    return "\n".join(lines)


def deck_text(title, circuit_files, params, body, fixture=FIXTURE, instance=INSTANCE):
    lines = [title]
    lines += [f'.include "{Path(path).resolve()}"' for path in circuit_files]
    lines += params
    lines.append(f'.include "{Path(fixture).resolve()}"')
    if instance:
        lines.append(instance)
    return "\n".join(lines) + "\n\n" + body


def osdi_files():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    files = sorted(kit.glob("*.osdi"))
    if not files:
        raise RunError(f"no kit OSDI models in {kit}")
    if not PLATE_OSDI.exists():
        raise RunError(f"{PLATE_OSDI} is missing: run make first")
    return files + [PLATE_OSDI]


def write_spiceinit(folder, osdi=()):
    lines = ["set num_threads=1", "set norefvalue"] + [f"osdi '{path}'" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_output(text, names):
    fatal = FATAL.search(text)
    if fatal:
        line = text[text.rfind("\n", 0, fatal.start()) + 1:].split("\n", 1)[0].strip()
        raise RunError(f"ngspice reported: {line}")

    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"{name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise RunError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{name} is not finite: {found[0]!r}")
        values[name] = value
    return values


def run_ngspice(deck, names):
    """Run one deck in batch mode in its own folder.

    Returns the named values it printed and the CPU seconds of the ngspice process."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                       stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise RunError(f"ngspice did not start: {error}") from None

        # wait4 gives this child's own usage, which stays right when several runs overlap
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    try:
        values = parse_output(log.read_text(errors="replace"), names)
    except RunError as error:
        raise RunError(f"{error} (see {log})", cpu=cpu) from None
    if process.returncode != 0:
        raise RunError(f"ngspice exited with {process.returncode}, see {log}", cpu=cpu)
    return values, cpu


def with_options(text, line):
    """The deck with its OPTIONS line replaced by line."""
    if not line:
        return text
    lines = text.split("\n")
    found = [index for index, one in enumerate(lines) if one.strip() == OPTIONS]
    if len(found) != 1:
        raise RunError(f"the deck holds its options line {len(found)} times, expected once")
    lines[found[0]] = line
    return "\n".join(lines)


def run_deck(folder, name, text, names, retries=RETRY_OPTIONS):
    """Write and run a deck, again with each of retries while it stops on its time step.

    Returns the named values, the number of repeats and the CPU seconds of every attempt."""
    attempts = ("",) + tuple(retries)
    spent = 0.0
    for index, extra in enumerate(attempts):
        deck = Path(folder) / (f"{name}.sp" if index == 0 else f"{name}_retry{index}.sp")
        deck.write_text(with_options(text, extra))
        try:
            values, cpu = run_ngspice(deck, names)
            return values, index, spent + cpu
        except RunError as error:
            spent += error.cpu
            if "timestep too small" not in str(error).lower() or index == len(attempts) - 1:
                raise


def signoff_paths():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise RunError(f"{missing.args[0]} is not set") from None
