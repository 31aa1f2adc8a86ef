import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "trim"))

import hall_trim  # noqa: E402
from hall_trim import TARGET_MV_PER_MT, TrimError  # noqa: E402


def ladder(scale, step=0.005):
    return lambda code: TARGET_MV_PER_MT * scale * (1 + step * (code - 16))


def exhaustive(sens):
    return min(range(32), key=lambda code: abs(sens(code) - TARGET_MV_PER_MT))


# sensitivity from the two held outputs

@pytest.mark.parametrize("out_neg, out_pos, expected", [
    (-0.0816, 0.0816, 8.16),
    (0.0012 - 0.0816, 0.0012 + 0.0816, 8.16),
    (-0.0400, 0.0416, 4.08),
])
def test_sensitivity_from_known_outputs(out_neg, out_pos, expected):
    assert hall_trim.sensitivity(out_neg, out_pos) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("out_neg, out_pos", [
    (0.0816, -0.0816),
    (0.0012, 0.0012),
    (float("nan"), 0.0816),
])
def test_swapped_or_flat_pair_is_refused(out_neg, out_pos):
    with pytest.raises(TrimError):
        hall_trim.sensitivity(out_neg, out_pos)


# choice of the code

@pytest.mark.parametrize("pairs, expected", [
    ([(15, 8.10), (16, 8.19)], 16),
    ([(16, 8.19), (15, 8.10)], 16),
    ([(26, 8.1396), (27, 8.17836)], 27),
    ([(27, 8.17836), (26, 8.1396)], 27),
    ([(6, 8.2010), (7, 8.1520)], 7),
    ([(7, 8.1520), (6, 8.2010)], 7),
])
def test_nearest_code_in_either_order(pairs, expected):
    assert hall_trim.nearest_code(dict(pairs)) == expected


@pytest.mark.parametrize("pairs", [
    [(15, TARGET_MV_PER_MT + 0.5), (17, TARGET_MV_PER_MT - 0.5)],
    [(17, TARGET_MV_PER_MT - 0.5), (15, TARGET_MV_PER_MT + 0.5)],
])
def test_exact_tie_is_resolved_the_same_either_way(pairs):
    assert hall_trim.nearest_code(dict(pairs)) == 15


def test_no_codes_to_choose_from_fails():
    with pytest.raises(TrimError):
        hall_trim.nearest_code({})


# the model's sensitivities

def model_points(sens, offset=1.2e-3):
    return {code: {field: offset + sens(code) * field * 1e-3 for field in range(-15, 16)} for code in range(32)}


@pytest.mark.parametrize("scale", [0.95, 1.0, 1.05])
def test_model_sensitivities_from_known_outputs(scale):
    sens = ladder(scale)
    model = hall_trim.model_sensitivities(model_points(sens))
    assert sorted(model) == list(range(32))
    for code, value in model.items():
        assert value == pytest.approx(sens(code), rel=1e-9)
    assert hall_trim.nearest_code(model) == exhaustive(sens)


def test_model_sensitivities_refuse_a_swapped_output():
    points = model_points(ladder(1.0))
    points[7] = {field: -value for field, value in points[7].items()}
    with pytest.raises(TrimError):
        hall_trim.model_sensitivities(points)


def test_model_sensitivities_need_both_fields():
    points = model_points(ladder(1.0))
    del points[3][-10]
    with pytest.raises(TrimError):
        hall_trim.model_sensitivities(points)


# ngspice output

def saved_output():
    return (CASES / "trim_ngspice_ok.log").read_text()


def test_saved_output_is_read():
    values = hall_trim.parse_output(saved_output())
    assert values == {"trim_out_neg": -0.0817836, "trim_out_pos": 0.0817836}


@pytest.mark.parametrize("old, new", [
    ("trim_out_pos = 0.0817836\n", ""),
    ("trim_out_pos = 0.0817836\n", "trim_out_pos = 0.0817836\ntrim_out_pos = 0.0817836\n"),
    ("trim_out_pos = 0.0817836", "trim_out_pos = 0.08178.36"),
    ("trim_out_pos = 0.0817836", "trim_out_pos = nan"),
    ("trim_out_pos = 0.0817836", "trim_out_pos = "),
    ("trim_out_neg = -0.0817836", "trim_out_neg=-0.0817836"),
    ("No. of Data Rows", "Error: measure  out_pos  avg(TRIG) : out of interval\nNo. of Data Rows"),
    ("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small; time = 1.1e-04\n"
                         "tran simulation(s) aborted\nNo. of Data Rows"),
])
def test_missing_or_garbled_output_fails(old, new):
    text = saved_output()
    assert old in text
    with pytest.raises(TrimError):
        hall_trim.parse_output(text.replace(old, new, 1))


@pytest.mark.parametrize("text", ["", (CASES / "trim_ngspice_failed.log").read_text()])
def test_empty_or_failed_output_fails(text):
    with pytest.raises(TrimError):
        hall_trim.parse_output(text)


# decks

def test_deck_includes_the_circuit_and_sets_the_code(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    deck = hall_trim.deck_text(7, 0.95, [header, netlist, hall_trim.TOP])
    lines = deck.splitlines()
    assert lines.index(hall_trim.INSTANCE) == lines.index(f'.include "{hall_trim.FIXTURE}"') + 1
    assert not lines[0].startswith((".", "*"))

    includes = re.findall(r'^\.include "(.*)"$', deck, flags=re.M)
    assert includes == [str(header), str(netlist), str(ROOT / "cells" / "hall_frontend.spice"),
                        str(ROOT / "bench" / "frontend_tb.inc")]
    assert lines.index(".param trim_code=7 plate_gain=0.95 supply_start=0 run=1") < lines.index(f'.include "{includes[-1]}"')

    field = re.search(r"^vb b 0 pwl\((.*)\)$", deck, flags=re.M).group(1).split()
    assert [field[1], field[3], field[5]] == ["-10", "-10", "10"]


@pytest.mark.parametrize("code", [16, 27])
def test_standin_deck_runs_in_ngspice(tmp_path, code):
    hall_trim.write_spiceinit(tmp_path)
    deck = tmp_path / "standin.sp"
    deck.write_text(hall_trim.deck_text(code, 0.95, [], CASES / "trim_standin.inc", instance=""))
    values = hall_trim.run_ngspice(deck)
    sens = hall_trim.sensitivity(values["trim_out_neg"], values["trim_out_pos"])
    assert sens == pytest.approx(8.16 * 0.95 * (1 + 0.005 * (code - 16)), rel=1e-5)


def test_standin_deck_without_output_fails_in_ngspice(tmp_path):
    hall_trim.write_spiceinit(tmp_path)
    deck = tmp_path / "open.sp"
    deck.write_text(hall_trim.deck_text(16, 1.0, [], CASES / "trim_standin_open.inc", instance=""))
    with pytest.raises(TrimError):
        hall_trim.run_ngspice(deck)


# whole script against a stub simulator

def stub_sens(plate_gain, code):
    return 8.16 * 0.99 * plate_gain * (1 + 0.005 * (code - 16))


def run_script(tmp_path, plate_gain=1.0, mode="ladder", drop=None):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stub = bin_folder / "ngspice"
    shutil.copy(CASES / "trim_stub_ngspice.py", stub)
    stub.chmod(0o755)
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")

    env = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}", TRIM_STUB=mode,
               SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(folder), SIGNOFF_PLATE_GAIN=str(plate_gain), SIGNOFF_TEMP="25")
    if drop:
        del env[drop]
    result = subprocess.run([sys.executable, str(ROOT / "trim" / "hall_trim.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))
    return result, figures, folder


@pytest.mark.parametrize("plate_gain", [0.95, 1.0, 1.05])
def test_script_prints_measured_sensitivity_at_chosen_code(tmp_path, plate_gain):
    result, figures, folder = run_script(tmp_path, plate_gain)
    assert result.returncode == 0, result.stderr
    code = int(figures["code"])
    assert code == exhaustive(lambda c: stub_sens(plate_gain, c))
    assert float(figures["sens_mv_per_mt"]) == pytest.approx(stub_sens(plate_gain, code), rel=1e-5)
    assert float(figures["model_sens_mv_per_mt"]) == pytest.approx(stub_sens(plate_gain, code), rel=1e-4)
    assert [path.name for path in folder.glob("trim_code*.sp")] == [f"trim_code{code}.sp"]

    spiceinit = (folder / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit
    assert str(hall_trim.PLATE_OSDI) in spiceinit


@pytest.mark.parametrize("mode", ["abort", "exit", "swapped"])
def test_script_fails_when_a_run_fails(tmp_path, mode):
    result, figures, _ = run_script(tmp_path, mode=mode)
    assert result.returncode != 0
    assert "code" not in figures
    assert "sens_mv_per_mt" not in figures


def test_script_fails_outside_signoff(tmp_path):
    result, figures, _ = run_script(tmp_path, drop="SIGNOFF_DIR")
    assert result.returncode != 0
    assert "code" not in figures
