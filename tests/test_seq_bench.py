import os
import sys
from pathlib import Path

import pytest

from bench.seq import seq_bench
from bench.seq.seq_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"

STUB = """#!{python}
import sys
{body}
"""


def read(name):
    return (CASES / name).read_text()


def test_counts_of_known_runs():
    assert seq_bench.count(read("seq_bench_valid_early.log"), "failures") == 8
    assert seq_bench.count(read("seq_reset_unknown.log"), "reset_unknowns") == 34


@pytest.mark.parametrize("name", ["seq_bench_garbled.log", "seq_bench_cut.log"])
def test_garbled_or_missing_count_fails(name):
    with pytest.raises(BenchError):
        seq_bench.count(read(name), "failures")


@pytest.mark.parametrize("text", ["failures = 0\nfailures = 0\n", "failures = -1\n", "failures = \n",
                                  "reset_unknowns = 0\n"])
def test_repeated_negative_empty_or_other_count_fails(text):
    with pytest.raises(BenchError):
        seq_bench.count(text, "failures")


def test_netlist_ports(tmp_path):
    seq_bench.check_ports(CASES / "seq_cells.spice")
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(read("seq_cells.spice").replace("PH_2 PH_3", "PH_3 PH_2"))
    with pytest.raises(BenchError):
        seq_bench.check_ports(swapped)
    other = tmp_path / "other.spice"
    other.write_text(read("seq_cells.spice").replace("hall_seq", "hall_drv"))
    with pytest.raises(BenchError):
        seq_bench.check_ports(other)


@pytest.mark.parametrize("tool, body", [
    ("iverilog", "print('hall_seq_tb.sv:1: syntax error')\nsys.exit(1)"),
    ("vvp", "print('FATAL: cannot open')\nsys.exit(1)"),
    ("vvp", "print('fail at 57.50 us: ph 0001, expected 1000')"),
])
def test_a_bench_that_cannot_run_prints_no_figure(tmp_path, monkeypatch, capsys, tool, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / tool
    stub.write_text(STUB.format(python=sys.executable, body=body))
    stub.chmod(0o755)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "seq_cells.spice"))
    assert seq_bench.main() == 1
    printed = capsys.readouterr()
    assert " = " not in printed.out
    assert printed.err.startswith("error: ")
