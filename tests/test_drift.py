import os
import subprocess
import sys
from pathlib import Path

import pytest

import drift
from frontend_run import RunError

ROOT = Path(__file__).resolve().parent.parent


def test_gain_from_known_outputs():
    # 20 mT at 81.6 uV/mT through a gain of 100 is 163.2 mV, on any offset
    assert drift.gain(-0.0816, 0.0816) == pytest.approx(100, rel=1e-9)
    assert drift.gain(0.0012 - 0.0408, 0.0012 + 0.0408) == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("out_low, out_high", [(0.0816, -0.0816), (0.001, 0.001), (float("nan"), 0.0816)])
def test_swapped_or_flat_outputs_fail(out_low, out_high):
    with pytest.raises(RunError):
        drift.gain(out_low, out_high)


@pytest.mark.parametrize("cold, hot, worst", [(102.0, 99.5, 2.0), (99.5, 102.0, 2.0), (97.0, 100.5, 3.0)])
def test_worst_end_in_either_order(cold, hot, worst):
    value, ends = drift.drift_pct({"cold": cold, "room": 100.0, "hot": hot})
    assert value == pytest.approx(worst, rel=1e-9)
    assert ends["cold"] == pytest.approx(abs(cold - 100), rel=1e-9)
    assert ends["hot"] == pytest.approx(abs(hot - 100), rel=1e-9)


def test_missing_temperature_fails():
    with pytest.raises(RunError):
        drift.drift_pct({"cold": 100.0, "room": 100.0})


def test_deck_sets_the_temperature_and_field():
    deck = drift.deck_text(-40, [Path("/tmp/header.spice")])
    assert "option temp = -40" in deck
    assert "{temp}" not in deck
    assert "pwl(0 -10 {t_run+t_frame+0.5u} -10 {t_run+t_frame+0.6u} 10)" in deck
    assert deck.splitlines()[0].startswith("drift:")


def test_script_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "drift.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "gain_drift_pct" not in result.stdout


def test_ss_corners_each_run_their_own_end():
    assert [name for name, _ in drift.temperatures("ss_cold")] == ["cold", "room"]
    assert [name for name, _ in drift.temperatures("ss_hot")] == ["room", "hot"]
    for corner in ("tt", "ff_hot", "ff_cold_low", ""):
        assert drift.temperatures(corner) == ((("cold", -40), ("room", 25), ("hot", 125)))


def test_one_end_is_judged_alone():
    value, ends = drift.drift_pct({"room": 100.0, "hot": 97.0}, ("hot",))
    assert value == pytest.approx(3.0, rel=1e-9)
    assert list(ends) == ["hot"]
    with pytest.raises(RunError):
        drift.drift_pct({"room": 100.0, "cold": 101.0}, ("hot",))
