import subprocess

import pytest

import model
import model_blocks
from frontend_run import RunError
from conftest import ROOT

CASES = ROOT / "tests" / "cases"
FIELDS = range(-15, 16)


def straight(slope, offset=0.0):
    return {field: offset + slope * field for field in FIELDS}


# nonlinearity

def test_straight_line_has_no_nonlinearity():
    assert model_blocks.nonlinearity(straight(8.16e-3, 1.2e-3)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bump", [0.031, -0.031])
def test_bump_at_zero_field_gives_its_share_of_full_scale(bump):
    # the bump has no leverage on the slope and lifts the mean by bump/31, so it
    # stands 30/31 of itself off the line against a full scale of 15
    points = straight(1.0)
    points[0] += bump
    assert model_blocks.nonlinearity(points) == pytest.approx(0.2, rel=1e-9)


def test_bent_end_is_measured_against_the_full_scale():
    points = straight(2.0)
    points[-15] += 0.06
    line = straight(2.0)
    shifted = {field: points[field] - line[field] for field in FIELDS}
    assert shifted[-15] == pytest.approx(0.06)
    assert 0.1 < model_blocks.nonlinearity(points) < 0.2


def test_falling_output_fails():
    with pytest.raises(RunError):
        model_blocks.nonlinearity(straight(-8.16e-3))


@pytest.mark.parametrize("points", [{}, {0: 0.0, 1: 1.0}])
def test_too_few_points_fail(points):
    with pytest.raises(RunError):
        model_blocks.nonlinearity(points)


# worst code and agreement

@pytest.mark.parametrize("values, expected", [
    ({16: 0.01, 31: 0.05}, 31),
    ({31: 0.05, 16: 0.01}, 31),
    ({0: 0.07, 31: 0.05}, 0),
    ({31: 0.05, 0: 0.07}, 0),
    ({3: 0.02, 9: 0.02}, 3),
    ({9: 0.02, 3: 0.02}, 3),
])
def test_worst_code_in_either_order(values, expected):
    assert model.worst_code(values) == expected


def test_no_codes_fail():
    with pytest.raises(RunError):
        model.worst_code({})


@pytest.mark.parametrize("model_sens, transistor_sens, expected", [
    (8.16, 8.0, 2.0),
    (7.84, 8.0, 2.0),
    (8.0, 8.0, 0.0),
    (16.0, 8.0, 100.0),
])
def test_agreement_known_answer(model_sens, transistor_sens, expected):
    assert model.agreement_pct(model_sens, transistor_sens) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("model_sens, transistor_sens", [(8.16, -8.16), (-8.16, 8.16), (8.16, 0.0)])
def test_agreement_refuses_a_sign_or_zero(model_sens, transistor_sens):
    with pytest.raises(RunError):
        model.agreement_pct(model_sens, transistor_sens)


def test_sensitivity_of_one_frame():
    assert model.sensitivity(0.0816) == pytest.approx(8.16)
    with pytest.raises(RunError):
        model.sensitivity(-0.0816)


# block-run inputs

def test_averager_pattern_demodulates_to_its_signal():
    # a start and an end point a phase, as time and level
    words = model_blocks.averager_pattern(0.1, 0.5).split()
    assert len(words) == 32
    levels = [float(level) for level in words[1::4]]
    assert levels == [float(level) for level in words[3::4]]
    signs = (1, 1, -1, -1)
    first = sum(sign * level for sign, level in zip(signs, levels[:4])) / 4
    second = sum(sign * level for sign, level in zip(signs, levels[4:])) / 4
    assert (first, second) == (pytest.approx(0.1), pytest.approx(-0.1))
    assert sum(levels[:4]) == pytest.approx(0)


def test_curve_is_read(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("v-sweep curve\n-1e-3 -0.1\n0 0.001\n1e-3 0.1\n")
    assert model_blocks.read_curve(path) == [(-1e-3, -0.1), (0.0, 0.001), (1e-3, 0.1)]


@pytest.mark.parametrize("text", [
    "",
    "v-sweep curve\n",
    "v-sweep curve\n-1e-3 -0.1\n",
    "v-sweep curve\n-1e-3 -0.1\n0 nope\n",
    "v-sweep curve\n-1e-3 -0.1\n0\n",
    "v-sweep curve\n1e-3 0.1\n-1e-3 -0.1\n",
])
def test_short_garbled_or_falling_curve_fails(tmp_path, text):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(RunError):
        model_blocks.read_curve(path)


def test_missing_curve_fails(tmp_path):
    with pytest.raises(RunError):
        model_blocks.read_curve(tmp_path / "none.txt")


# the model's printout

def sweep_text(codes=(16,), skip=None):
    lines = [f"point {code} {field} {field * 8.16e-3:.9e}" for code in codes for field in FIELDS
             if (code, field) != skip]
    return "\n".join(lines + ["done", ""])


def test_sweep_is_read():
    points = model_blocks.parse_sweep(sweep_text((0, 16)), (0, 16))
    assert points[16][10] == pytest.approx(0.0816)
    assert len(points[0]) == 31


@pytest.mark.parametrize("text", [
    sweep_text().replace("done\n", ""),
    sweep_text(skip=(16, 3)),
    sweep_text().replace("point 16 3 ", "point 16 3 x"),
    sweep_text().replace("point 16 3 ", "point 16 4 "),
    sweep_text().replace("point 16 3 ", "point 17 3 "),
    sweep_text().replace("point 16 3 2.448", "point 16 3 nan"),
    "",
])
def test_unfinished_garbled_or_short_sweep_fails(text):
    with pytest.raises(RunError):
        model_blocks.parse_sweep(text, (16,))


# the model in icarus

def test_model_gives_the_closed_form_sensitivity(tmp_path):
    # 2.0 V of bias, gain 100 at code 16 and 0.5 % a code, a straight in-amp and a
    # unity averager: 100 x 40.8 uV/(mT V) x 2.0 V = 8.16 mV/mT at code 16
    points = model_blocks.run_sweep(CASES / "hall_model_ideal.params", tmp_path, 15, 17)
    for code in (15, 16, 17):
        sens = (points[code][10] - points[code][-10]) / 20 * 1e3
        assert sens == pytest.approx(8.16 * (1 + 0.005 * (code - 16)), rel=1e-4)
        assert abs(points[code][0]) < 1e-6
        assert model_blocks.nonlinearity(points[code]) < 1e-3


def test_model_refuses_a_short_parameter_file(tmp_path):
    params = tmp_path / "short.params"
    text = (CASES / "hall_model_ideal.params").read_text()
    params.write_text("\n".join(line for line in text.split("\n") if not line.startswith("gain7 ")))
    with pytest.raises(RunError):
        model_blocks.run_sweep(params, tmp_path, 16, 16)


def test_model_refuses_an_unknown_parameter(tmp_path):
    params = tmp_path / "odd.params"
    params.write_text((CASES / "hall_model_ideal.params").read_text() + "gain_of_a6 1.0\n")
    done = subprocess.run(["vvp", "-n", str(model_blocks.MODEL_VVP), f"+model_params={params}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "done" not in done.stdout.split()
