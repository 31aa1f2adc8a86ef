import os
import sys

import pytest

import frontend_run
from frontend_run import RunError

STUB = """#!{python}
import sys
deck = open(sys.argv[-1]).read()
if "{cure}" not in deck:
    print("doAnalyses: TRAN:  Timestep too small; time = 5.5e-05, timestep = 6.25e-19")
    print("tran simulation(s) aborted")
    sys.exit(1)
print("value_a = 1.5")
"""

DECK = f"title\nr1 a 0 1k\n{frontend_run.OPTIONS}\n.control\necho \"value_a = 1.5\"\n.endc\n.end\n"


@pytest.fixture
def stub(tmp_path, monkeypatch):
    def make(cure):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        path = folder / "ngspice"
        path.write_text(STUB.format(python=sys.executable, cure=cure))
        path.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
        run = tmp_path / "run"
        run.mkdir(exist_ok=True)
        return run
    return make


def test_retry_replaces_the_options_line():
    text = frontend_run.with_options(DECK, ".options xtrtol=7")
    lines = text.split("\n")
    assert ".options xtrtol=7" in lines
    assert frontend_run.OPTIONS not in lines
    assert len(lines) == len(DECK.split("\n"))
    assert frontend_run.with_options(DECK, "") == DECK
    with pytest.raises(RunError):
        frontend_run.with_options("title\nr1 a 0 1k\n.end\n", ".options xtrtol=7")
    with pytest.raises(RunError):
        frontend_run.with_options(DECK + frontend_run.OPTIONS + "\n", ".options xtrtol=7")


def test_clean_run_is_not_repeated(stub):
    folder = stub("title")
    values, retries, cpu = frontend_run.run_deck(folder, "case", DECK, ["value_a"])
    assert values == {"value_a": 1.5}
    assert retries == 0
    assert cpu >= 0
    assert sorted(path.name for path in folder.glob("*.sp")) == ["case.sp"]


def test_stopped_run_is_repeated_with_a_shunt_then_the_old_truncation_factor(stub):
    folder = stub("xtrtol=7")
    values, retries, cpu = frontend_run.run_deck(folder, "case", DECK, ["value_a"])
    assert values == {"value_a": 1.5}
    assert retries == 2
    assert "cshunt=1e-18" in (folder / "case_retry1.sp").read_text()
    assert "xtrtol=7" in (folder / "case_retry2.sp").read_text()
    assert "xtrtol=12" not in (folder / "case_retry2.sp").read_text()
    assert "cshunt" not in (folder / "case.sp").read_text()


def test_run_that_always_stops_fails(stub):
    folder = stub("never in the deck")
    with pytest.raises(RunError, match="(?i)timestep too small"):
        frontend_run.run_deck(folder, "case", DECK, ["value_a"])
    assert len(list(folder.glob("*.sp"))) == 1 + len(frontend_run.RETRY_OPTIONS)


def test_other_failures_are_not_repeated(stub):
    folder = stub("title")
    with pytest.raises(RunError):
        frontend_run.run_deck(folder, "case", DECK, ["value_b"])
    assert len(list(folder.glob("*.sp"))) == 1


def test_hall_coefficient_follows_the_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TC_HALL", raising=False)
    assert frontend_run.run_params()[1].endswith(" tc_hall=0")
    monkeypatch.setenv("SIGNOFF_TC_HALL", "1")
    assert frontend_run.run_params()[1].endswith(" tc_hall=1")


def test_garbled_hall_coefficient_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TC_HALL", "yes")
    with pytest.raises(RunError):
        frontend_run.run_params()


def test_frames_are_read_at_one_place_in_their_hold_window():
    # a5 holds from phase 1 of the next frame, at 50 and 90 us after the first running edge,
    # and the falling edge of that phase is 5 us later
    assert frontend_run.read_time(0) == pytest.approx(54.8e-6, rel=1e-9)
    assert frontend_run.read_time(1) - frontend_run.read_time(0) == pytest.approx(40e-6, rel=1e-9)


def test_read_lines_end_the_run_after_the_last_read():
    lines = frontend_run.read_lines(("low", "high")).splitlines()
    assert lines == ["let low_at = t_run + 54.8e-6", "let high_at = t_run + 94.8e-6", "let stop = t_run + 95e-6"]
