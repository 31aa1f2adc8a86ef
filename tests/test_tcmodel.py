import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

import model_blocks  # noqa: E402
import tc_blocks  # noqa: E402
import tcmodel  # noqa: E402
import tcspin  # noqa: E402
from frontend_run import RunError  # noqa: E402

# an ideal current-mode chain: 0.2 V over 815 ohm through a 4 kohm plate at 25 C, gain
# 100 at code 16 and 0.5 % a code, a straight in-amp and an averager gain of 2. the
# plate current is 0.24540 mA, the bias 0.98160 V and the sensitivity
# 40.8 uV/(mT V) x 0.98160 V x 100 x 2 = 8.00986 mV/mT at code 16


def mobility(temp_c):
    def arora(kelvin):
        tn = kelvin / 300.0
        return 88.0 * tn ** -0.57 + 7.4e8 * kelvin ** -2.33 / (1.0 + (5e16 / (1.26e17 * tn ** 2.4)) ** (0.88 * tn ** -0.146))
    return arora(temp_c + 273.15) / arora(298.15)


def ideal_blocks(vset_tc_ppm=0.0, avg_gain=2.0):
    blocks = {}
    curve = [(-0.01, -1.0), (0.01, 1.0)]
    for temp in (-40.0, 25.0, 125.0):
        params = {"a0_loop": 1.0, "ref": 1.5, "tau_va": 1e-9, "avg_gain": avg_gain, "avg_offset": 0.0}
        for code in range(64):
            params[f"vset{code}"] = 0.2 * (1 + (-250 + 25 * code + vset_tc_ppm) * 1e-6 * (temp - 25))
        for code in range(4):
            params[f"rs{code}"] = 815.0 * (0.9, 0.967, 1.033, 1.1)[code]
        for phase in range(4):
            params[f"plate_r{phase}"] = 4000.0 / mobility(temp)
            params[f"hall_factor{phase}"] = 1.0
        codes = range(32) if temp == 25.0 else (16,)
        for code in codes:
            params[f"gain{code}"] = 100 * (1 + 0.005 * (code - 16))
        blocks[temp] = (params, curve)
    return blocks


def sens_at(tmp_path, blocks, temp, tc=10, rs=1, code=16, magnet_ppm=0.0):
    model = tcmodel.Model(tmp_path, blocks, magnet_ppm)
    return model(temp, tc, rs, (code,))[code]


def test_current_mode_gives_the_closed_form_sensitivity(tmp_path):
    blocks = ideal_blocks()
    expected = 40.8e-6 * 0.2 / (815 * 0.967) * 4000 * 100 * 2 * 1e3
    assert sens_at(tmp_path, blocks, 25.0) == pytest.approx(expected, rel=1e-4)
    assert sens_at(tmp_path, blocks, 25.0, code=20) == pytest.approx(expected * 1.02, rel=1e-4)


def test_mobility_cancels_at_constant_current(tmp_path):
    # tc code 10 is 0 ppm/K of plate current, so the plate's 1/mu arms and mu hall term cancel
    blocks = ideal_blocks()
    room = sens_at(tmp_path, blocks, 25.0)
    assert sens_at(tmp_path, blocks, 125.0) == pytest.approx(room, rel=1e-4)
    assert sens_at(tmp_path, blocks, -40.0) == pytest.approx(room, rel=1e-4)


def test_tc_code_and_magnet_move_the_hot_sensitivity(tmp_path):
    blocks = ideal_blocks()
    room = sens_at(tmp_path, blocks, 25.0, tc=18)
    assert sens_at(tmp_path, blocks, 125.0, tc=18) / room == pytest.approx(1.02, rel=1e-4)
    assert (sens_at(tmp_path, blocks, 125.0, magnet_ppm=-1200.0)
            / sens_at(tmp_path, blocks, 25.0, magnet_ppm=-1200.0)) == pytest.approx(0.88, rel=1e-4)


def test_trim_on_the_model_finds_the_known_codes(tmp_path):
    # the chain's own drift is -100 ppm/K, so the trim needs +100 - 26 ppm/K: code 13
    blocks = ideal_blocks(vset_tc_ppm=-100.0)
    chosen, sens = tcmodel.trimmed(tcmodel.Model(tmp_path, blocks))
    assert chosen["rs"] == 1 and chosen["tc"] == 13
    assert sens[125.0] / sens[25.0] == pytest.approx(0.9975, abs=1e-4)


def test_averager_gain_of_one_halves_the_sensitivity(tmp_path):
    double = sens_at(tmp_path, ideal_blocks(), 25.0)
    single = sens_at(tmp_path, ideal_blocks(avg_gain=1.0), 25.0)
    assert single == pytest.approx(double / 2, rel=1e-4)


def test_params_miss_a_code_that_ran_nowhere(tmp_path):
    blocks = ideal_blocks()
    del blocks[25.0][0]["gain7"]
    with pytest.raises(KeyError):
        tc_blocks.write_params(tmp_path / "x.params", blocks, 125.0, 10, 1)


def test_model_refuses_current_mode_without_vset(tmp_path):
    path = tc_blocks.write_params(tmp_path / "x.params", ideal_blocks(), 25.0, 10, 1)
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("vset ")))
    with pytest.raises(RunError):
        model_blocks.run_sweep(path, tmp_path, 16, 16, 10, 10)


def test_in_amp_deck_takes_only_the_named_codes():
    deck = tc_blocks.inamp_deck(0.7, 125.0, (16,))
    assert "option temp = 125.0" in deck
    assert "let code = 16\nwhile code < 17\n" in deck
    assert "while code < 32" not in deck


def test_garbled_in_amp_template_fails(monkeypatch):
    monkeypatch.setattr(model_blocks, "INAMP_DECK", model_blocks.INAMP_DECK.replace("while code < 32", "while c < 32"))
    with pytest.raises(RunError):
        tc_blocks.inamp_deck(0.7, 25.0, range(32))


def test_averager_deck_sets_current_mode():
    deck = tc_blocks.averager_deck(-40.0)
    assert deck.index(".param imode=1") > deck.index("avg_fixture.inc")
    assert "option temp = -40.0" in deck


def test_bias_deck_sets_every_phase():
    deck = tc_blocks.bias_deck(25.0)
    for phase in range(4):
        assert f"xa0{phase} vdd 0 vref bhs{phase} bha{phase} ib{phase} vset bls{phase} im hall_biasbuf" in deck
    # phase 2 drives c3 and grounds c1, sense pair a
    assert "+ 0 0 vdd 0 vdd 0 0 0 vdd 0 bls2 im rs0 rs1 hall_spin" in deck


# the transistor run's figures

@pytest.mark.parametrize("low, high, expected", [
    (-0.0816, 0.0816, 8.16),
    (0.001 - 0.0408, 0.001 + 0.0408, 4.08),
])
def test_tcspin_sensitivity_known_answer(low, high, expected):
    assert tcspin.sensitivity(low, high) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.0816, -0.0816), (0.01, 0.01), (math.nan, 0.08)])
def test_tcspin_refuses_swapped_or_flat(low, high):
    with pytest.raises(RunError):
        tcspin.sensitivity(low, high)


def test_model_tc_error_known_answer_and_order():
    assert tcspin.model_tc_error_pct(0.9974, 0.9964) == pytest.approx(0.10036, rel=1e-3)
    assert tcspin.model_tc_error_pct(0.9964, 0.9974) == pytest.approx(0.10026, rel=1e-3)
    with pytest.raises(RunError):
        tcspin.model_tc_error_pct(-0.9974, 0.9974)
