import pytest

import spin
import spin_edges
from pathlib import Path

VDD = 3.3
T_RUN = 25e-6
AFTER = T_RUN + 40e-6
CASES = Path(__file__).parent / "cases"


def hold_run(spikes=(), held=0.0832, ref=1.5, stop=165e-6, step=10e-9):
    """th low from each phase 1 to the next phase 0, as in the sequencer, and OUT - OUTREF
    at held with (time, height) spikes of 200 ns, OUTREF at ref."""
    times = [k * step for k in range(int(round(stop / step)) + 1)]
    th = [0.0 if ((t - T_RUN) % 40e-6) >= 10e-6 and t > T_RUN else VDD for t in times]
    out = []
    for t in times:
        value = held
        for moment, height in spikes:
            if moment <= t < moment + 200e-9:
                value += height
        out.append(ref + value)
    waves = {"time": times, "out": out, "outref": [ref] * len(times)}
    enables = {"time": times, "th": th}
    return waves, enables


def test_known_spike():
    waves, enables = hold_run([(T_RUN + 55e-6 + 300e-9, 0.004)])
    assert spin.out_glitch(waves, enables, AFTER, VDD) == pytest.approx(4.0, abs=1e-6)


def test_negative_spike_is_a_magnitude():
    waves, enables = hold_run([(T_RUN + 65e-6 + 300e-9, -0.0025)])
    assert spin.out_glitch(waves, enables, AFTER, VDD) == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003)])
def test_largest_window_wins_in_either_order(first, second):
    spikes = [(T_RUN + 55e-6 + 300e-9, first), (T_RUN + 95e-6 + 300e-9, second)]
    waves, enables = hold_run(spikes)
    assert spin.out_glitch(waves, enables, AFTER, VDD) == pytest.approx(5.0, abs=1e-6)


def test_tracking_and_first_frame_do_not_count():
    # 20 mV while a5 tracks (phase 0 of frame 1) and in frame 0's own hold window
    spikes = [(T_RUN + 45e-6, 0.02), (T_RUN + 15e-6, 0.02), (T_RUN + 75e-6 + 300e-9, 0.001)]
    waves, enables = hold_run(spikes)
    assert spin.out_glitch(waves, enables, AFTER, VDD) == pytest.approx(1.0, abs=1e-6)


def test_outref_moves_count_against_out():
    waves, enables = hold_run()
    moment = T_RUN + 55e-6 + 300e-9
    waves["outref"] = [ref + (0.006 if moment <= t < moment + 200e-9 else 0.0)
                       for t, ref in zip(waves["time"], waves["outref"])]
    assert spin.out_glitch(waves, enables, AFTER, VDD) == pytest.approx(6.0, abs=1e-6)


def test_held_value_is_the_time_weighted_median():
    # dense samples around a spike must not pull the held value towards it
    times = [0.0, 1e-6, 1.0001e-6, 1.0002e-6, 1.0003e-6, 1.0004e-6, 5e-6]
    values = [0.0, 0.0, 0.01, 0.01, 0.01, 0.0, 0.0]
    assert spin.held_median(times, values) == 0.0


def test_last_window_is_clipped_at_the_end():
    waves, enables = hold_run([(T_RUN + 135e-6, 0.007)])
    assert spin.out_glitch(waves, enables, AFTER, VDD) == pytest.approx(7.0, abs=1e-6)


def test_missing_signal_fails():
    waves, enables = hold_run()
    del enables["th"]
    with pytest.raises(ValueError):
        spin.out_glitch(waves, enables, AFTER, VDD)
    waves, enables = hold_run()
    del waves["outref"]
    with pytest.raises(ValueError):
        spin.out_glitch(waves, enables, AFTER, VDD)


def test_never_holding_or_short_run_fails():
    waves, enables = hold_run()
    enables["th"] = [VDD] * len(enables["th"])
    with pytest.raises(ValueError):
        spin.out_glitch(waves, enables, AFTER, VDD)
    waves, enables = hold_run(stop=70e-6)
    with pytest.raises(ValueError):
        spin.out_glitch(waves, enables, AFTER, VDD)


def test_garbled_samples_fail():
    waves, enables = hold_run()
    waves["out"][5000] = float("nan")
    with pytest.raises(ValueError):
        spin.out_glitch(waves, enables, AFTER, VDD)
    waves, enables = hold_run()
    waves["out"].pop()
    with pytest.raises(ValueError):
        spin.out_glitch(waves, enables, AFTER, VDD)
    with pytest.raises(ValueError):
        spin_edges.read_table(CASES / "spin_waves_garbled.txt")
