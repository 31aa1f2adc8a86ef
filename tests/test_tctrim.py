import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))

import hall_tctrim  # noqa: E402
from hall_tctrim import RATIO_TARGET, RS_FACTORS, TrimError  # noqa: E402

# a plant with a known answer: sensitivity goes as 1/r_s, 0.5 % a gain code, and with a
# temperature coefficient of -250 + 25 tc ppm/K plus the chain's own drift


class Plant:
    def __init__(self, scale=1.0, drift_ppm=0.0, tc2_ppm=0.0, swap_temps=False, sign=1.0):
        self.scale = scale
        self.drift_ppm = drift_ppm
        self.tc2_ppm = tc2_ppm
        self.swap_temps = swap_temps
        self.sign = sign
        self.calls = []

    def sens(self, temp, tc, rs, code):
        if self.swap_temps:
            temp = 150.0 - temp if temp in (25.0, 125.0) else temp
        ppm = -250 + 25 * tc + self.drift_ppm
        delta = temp - 25.0
        thermal = 1 + ppm * 1e-6 * delta + self.tc2_ppm * 1e-6 * delta * delta
        return self.sign * 8.16 * self.scale / RS_FACTORS[rs] * 0.967 * (1 + 0.005 * (code - 16)) * thermal

    def __call__(self, temp, tc, rs, codes):
        self.calls.append((temp, tc, rs, tuple(codes)))
        return {code: self.sens(temp, tc, rs, code) for code in codes}


def exact_tc(drift_ppm):
    # hot ratio 1 + (ppm) 1e-4 = RATIO_TARGET, ppm = -250 + 25 tc + drift
    return ((RATIO_TARGET - 1) * 1e4 + 250 - drift_ppm) / 25


# rs code

@pytest.mark.parametrize("sens16, expected", [
    (8.16, 1),
    (8.16 * 0.900 / 0.967, 0),
    (8.16 * 1.100 / 0.967, 3),
    (8.16 * 1.033 / 0.967, 2),
])
def test_rs_code_from_known_sensitivity(sens16, expected):
    assert hall_tctrim.rs_code(sens16, 1) == expected


def test_rs_code_follows_the_measured_code():
    # the same chip read at rs code 3 must give the same choice
    assert hall_tctrim.rs_code(8.16 * 0.967 / 1.100, 3) == 1


@pytest.mark.parametrize("sens16", [0.0, -8.16, float("nan"), None, "8.16"])
def test_rs_code_refuses_bad_sensitivity(sens16):
    with pytest.raises(TrimError):
        hall_tctrim.rs_code(sens16, 1)


def test_rs_code_refuses_unknown_code():
    with pytest.raises(TrimError):
        hall_tctrim.rs_code(8.16, 4)


# tc code

def test_tc_code_interpolates_in_either_order():
    first = (10, RATIO_TARGET - 0.0050)
    second = (14, RATIO_TARGET + 0.0050)
    assert hall_tctrim.tc_code(first, second) == 12
    assert hall_tctrim.tc_code(second, first) == 12


def test_tc_code_rounds_to_nearest():
    assert hall_tctrim.tc_code((10, RATIO_TARGET - 0.0016), (20, RATIO_TARGET + 0.0234)) == 11
    assert hall_tctrim.tc_code((10, RATIO_TARGET - 0.0014), (20, RATIO_TARGET + 0.0236)) == 11
    assert hall_tctrim.tc_code((10, RATIO_TARGET - 0.0009), (20, RATIO_TARGET + 0.0241)) == 10


def test_tc_code_refuses_swapped_temperature():
    # a falling ratio with the code is what the two temperatures exchanged would give
    with pytest.raises(TrimError, match="swapped"):
        hall_tctrim.tc_code((10, 1.0025), (14, 0.9925))


@pytest.mark.parametrize("first, second", [
    ((10, 0.99), (10, 1.00)),
    ((10, float("nan")), (14, 1.0)),
    ((10, -0.99), (14, 1.0)),
    ((10, 0.5), (11, 0.5001)),
])
def test_tc_code_refuses_bad_candidates(first, second):
    with pytest.raises(TrimError):
        hall_tctrim.tc_code(first, second)


def test_second_candidate_aims_at_the_target():
    assert hall_tctrim.second_candidate(10, RATIO_TARGET - 0.0100) == 14
    assert hall_tctrim.second_candidate(10, RATIO_TARGET + 0.0050) == 8
    assert hall_tctrim.second_candidate(10, RATIO_TARGET) == 14
    assert hall_tctrim.second_candidate(62, RATIO_TARGET) == 58
    assert hall_tctrim.second_candidate(10, RATIO_TARGET - 0.5) == 63


def test_hot_ratio_refuses_a_swapped_sign():
    with pytest.raises(TrimError):
        hall_tctrim.hot_ratio(8.16, -8.10)
    with pytest.raises(TrimError):
        hall_tctrim.hot_ratio(-8.16, 8.10)


# spread over temperature

def test_sens_tc_pct_known_answer():
    sens = {25.0: 8.16, -40.0: 8.16 * 0.9974, 125.0: 8.16 * 1.0050}
    assert hall_tctrim.sens_tc_pct(sens) == pytest.approx(0.50, abs=1e-9)
    sens = {125.0: 8.16 * 0.9900, 25.0: 8.16, -40.0: 8.16 * 1.0030}
    assert hall_tctrim.sens_tc_pct(sens) == pytest.approx(1.00, abs=1e-9)


@pytest.mark.parametrize("sens", [
    {-40.0: 8.1, 125.0: 8.2},
    {25.0: 8.16},
    {25.0: 8.16, 125.0: float("nan")},
    {25.0: 0.0, 125.0: 8.1},
])
def test_sens_tc_pct_refuses_missing_or_garbled(sens):
    with pytest.raises(TrimError):
        hall_tctrim.sens_tc_pct(sens)


# the whole order on a known plant

@pytest.mark.parametrize("drift_ppm", [0.0, -1200.0, 150.0])
def test_trim_finds_the_known_codes(drift_ppm):
    plant = Plant(drift_ppm=drift_ppm)
    chosen = hall_tctrim.trim(plant)
    assert chosen["rs"] == 1
    assert chosen["tc"] == round(exact_tc(drift_ppm))
    assert abs(plant.sens(25.0, chosen["tc"], chosen["rs"], chosen["gain"]) - 8.16) <= 8.16 * 0.0025 + 1e-12
    ratio = plant.sens(125.0, chosen["tc"], 1, 16) / plant.sens(25.0, chosen["tc"], 1, 16)
    assert abs(ratio - RATIO_TARGET) <= 0.00125 + 1e-9


def test_ratio_target_known_answers():
    assert hall_tctrim.ratio_target() == pytest.approx(0.9974, abs=1e-12)
    assert hall_tctrim.ratio_target(-1200.0) == pytest.approx(1 - 6500 * 1.84e-6, abs=1e-12)
    assert hall_tctrim.ratio_target(1200.0) == hall_tctrim.ratio_target(-1200.0)


def test_trim_with_a_magnet_aims_lower():
    # a linear -1200 ppm/K drift needs code 58 at the plate's aim, and the magnet's aim
    # of 0.98804 takes 0.0094 more off the hot ratio: about 4 codes less
    plain = hall_tctrim.trim(Plant(drift_ppm=-1200.0))
    magnet = hall_tctrim.trim(Plant(drift_ppm=-1200.0), magnet_ppm=-1200.0)
    assert plain["tc"] in (57, 58)
    assert magnet["tc"] == round(((magnet["target"] - 1) * 1e4 + 250 + 1200) / 25)
    assert magnet["tc"] < plain["tc"]


def test_trim_takes_each_ratio_at_its_own_code():
    plant = Plant()
    hall_tctrim.trim(plant)
    hot = [(tc, rs) for temp, tc, rs, _ in plant.calls if temp == 125.0]
    room = {(tc, rs) for temp, tc, rs, _ in plant.calls if temp == 25.0}
    assert len(hot) == 2 and all(pair in room for pair in hot)


def test_trim_catches_a_factor_of_two():
    # twice the sensitivity moves rs to its top code and the gain code to its floor
    chosen = hall_tctrim.trim(Plant(scale=2.0))
    assert chosen["rs"] == 3
    assert chosen["gain"] == 0


def test_trim_refuses_swapped_temperatures():
    with pytest.raises(TrimError):
        hall_tctrim.trim(Plant(swap_temps=True))


def test_trim_refuses_a_swapped_sign():
    with pytest.raises(TrimError):
        hall_tctrim.trim(Plant(sign=-1.0))


def test_trim_refuses_a_missing_code():
    def evaluate(temp, tc, rs, codes):
        return {code: 8.16 for code in codes if code != 16}
    with pytest.raises(TrimError):
        hall_tctrim.trim(evaluate)


def test_trim_refuses_nan():
    def evaluate(temp, tc, rs, codes):
        return {code: math.nan for code in codes}
    with pytest.raises(TrimError):
        hall_tctrim.trim(evaluate)
