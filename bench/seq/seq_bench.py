#!/usr/bin/env python3
"""The sequencer's self-checking bench with the real-number model, and its reset test, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from scripts.seq_netlist import PORT_ORDER, spice_name

PARAMS = ROOT / "tests/cases/seq_model.params"
TIMEOUT_S = 300
SHOWN = 20

# figure, top module, sources
BENCHES = (
    ("failures", "hall_seq_tb", ("bench/seq/hall_seq_tb.sv", "model/hall_model.sv", "rtl/hall_seq.sv")),
    ("reset_unknowns", "hall_seq_reset_tb",
     ("bench/seq/hall_seq_reset_tb.sv", "bench/seq/hall_seq_cosim.sv", "rtl/hall_seq.sv")),
)


class BenchError(Exception):
    pass


def count(text, name):
    """The number on the one line 'NAME = N' of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the bench's output, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"unreadable count line {lines[0]!r}")
    return int(match[1])


def check_ports(netlist):
    """signoff's netlist must hold hall_seq with the ports of the RTL that the benches simulate."""
    text = Path(netlist).read_text()
    match = re.search(r"(?im)^\.subckt\s+hall_seq\s+(.*)$", text)
    if not match:
        raise BenchError(f"{netlist} holds no subcircuit hall_seq")
    ports = match[1].split()
    wanted = [spice_name(port) for port in PORT_ORDER]
    if ports[:len(wanted)] != wanted:
        raise BenchError(f"hall_seq's ports in {netlist} are {' '.join(ports)}, expected {' '.join(wanted)} first")


def run(folder, name, top, sources):
    """Compile and run one bench in folder, and return its count and the lines of its misses."""
    program = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program), *(str(ROOT / path) for path in sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        (folder / f"{top}.build.log").write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{top} did not compile, see {folder / f'{top}.build.log'}")
    try:
        done = subprocess.run(["vvp", "-n", str(program), f"+model_params={PARAMS}"], capture_output=True, text=True,
                              cwd=folder, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish in {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{top} exited with {done.returncode}, see {log}")
    misses = [line for line in done.stdout.splitlines() if re.match(r"(fail|unknown) at ", line)]
    return count(done.stdout, name), misses


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        check_ports(os.environ["SIGNOFF_NETLIST"])
        results = {name: run(folder, name, top, sources) for name, top, sources in BENCHES}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, (value, misses) in results.items():
        for line in misses[:SHOWN]:
            print(line)
        if len(misses) > SHOWN:
            print(f"and {len(misses) - SHOWN} more lines of {name}")
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
