"""Trim of the current-bias mode: sense resistor, gain code and the plate current's temperature coefficient."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from hall_trim import NOMINAL_CODE, TARGET_MV_PER_MT, TrimError, nearest_code  # noqa: E402

GAIN_CODES = tuple(range(32))
TC_CODES = tuple(range(64))
RS_CODES = tuple(range(4))

# r_s against its nominal value at rs codes 0 to 3
RS_FACTORS = (0.900, 0.967, 1.033, 1.100)
RS_FIRST = 1

TC_NOMINAL = 10
TC_STEP_PPM = 25.0
ROOM_C = 25.0
HOT_C = 125.0
COLD_C = -40.0

# r_s's tc2 leaves a bow that a linear v_set can't follow, and a magnet adds its own,
# about its coefficient squared. aiming the hot ratio low by 6500 times the bow's
# coefficient puts equal errors at -40 and 125 c: -0.26 % at each for the bench plate
RS_TC2 = 0.4e-6
SPLIT = 6500.0


def ratio_target(magnet_ppm=0.0):
    """S(125 C) / S(25 C) that splits the remaining bow between the two ends."""
    bow = -(RS_TC2 + (magnet_ppm * 1e-6) ** 2)
    return 1 + SPLIT * bow


RATIO_TARGET = ratio_target()


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def rs_code(sens16, measured_code=RS_FIRST):
    """The rs code whose sensitivity at gain code 16 comes nearest the target.

    sens16 is the sensitivity at gain code 16 with r_s at measured_code; the plate current,
    and so the sensitivity, goes as 1/r_s."""
    if measured_code not in RS_CODES:
        raise TrimError(f"rs code {measured_code} is not one of {RS_CODES}")
    if not positive(sens16):
        raise TrimError(f"sensitivity {sens16!r} at code {NOMINAL_CODE} is not a positive number")
    predicted = {code: sens16 * RS_FACTORS[measured_code] / RS_FACTORS[code] for code in RS_CODES}
    return min(RS_CODES, key=lambda code: (abs(predicted[code] - TARGET_MV_PER_MT), abs(code - measured_code)))


def hot_ratio(sens_room, sens_hot):
    """S(125 C) / S(25 C)."""
    for name, value in (("25 C", sens_room), ("125 C", sens_hot)):
        if not positive(value):
            raise TrimError(f"sensitivity at {name} is {value!r}, not a positive number")
    return sens_hot / sens_room


def second_candidate(code, ratio, target=RATIO_TARGET):
    """The second tc code to run, where a step of 25 ppm/K over 100 K should land the ratio.

    It is never the first code, so the interpolation always has two points."""
    step = TC_STEP_PPM * 1e-6 * (HOT_C - ROOM_C)
    guess = code + round((target - ratio) / step)
    guess = min(max(guess, TC_CODES[0]), TC_CODES[-1])
    if guess == code:
        guess = code + 4 if code + 4 <= TC_CODES[-1] else code - 4
    return guess


def tc_code(first, second, target=RATIO_TARGET):
    """The tc code where the hot ratio meets the target, from two (code, ratio) pairs."""
    (code_a, ratio_a), (code_b, ratio_b) = first, second
    if code_a == code_b:
        raise TrimError(f"both candidates are code {code_a}")
    for ratio in (ratio_a, ratio_b):
        if not positive(ratio):
            raise TrimError(f"hot ratio {ratio!r} is not a positive number")
    slope = (ratio_b - ratio_a) / (code_b - code_a)
    if not slope > 0:
        raise TrimError(f"the hot ratio does not rise with the tc code ({ratio_a:.5f} at {code_a}, "
                        f"{ratio_b:.5f} at {code_b}): code or temperature swapped")
    exact = code_a + (target - ratio_a) / slope
    code = int(math.floor(exact + 0.5))
    if not TC_CODES[0] <= code <= TC_CODES[-1]:
        raise TrimError(f"the target needs tc code {exact:.1f}, outside 0 to 63")
    return code


def sens_tc_pct(sens):
    """Largest abs(S(T) / S(25 C) - 1) in percent over the temperatures of sens, {temp_c: S}."""
    if ROOM_C not in sens:
        raise TrimError("no sensitivity at 25 C")
    if len(sens) < 2:
        raise TrimError("no temperature besides 25 C")
    for temp, value in sens.items():
        if not positive(value):
            raise TrimError(f"sensitivity at {temp:g} C is {value!r}, not a positive number")
    return max(abs(value / sens[ROOM_C] - 1) * 100 for temp, value in sens.items() if temp != ROOM_C)


def trim(evaluate, magnet_ppm=0.0):
    """The trim order of the current mode, on whatever evaluate measures.

    evaluate(temp_c, tc, rs, codes) returns {gain code: sensitivity in mV/mT}, and magnet_ppm
    is the coefficient of the magnet that the sensor reads. Returns the chosen rs, tc and
    gain codes with the two candidates' hot ratios."""
    target = ratio_target(magnet_ppm)

    def at(temp, tc, rs, code):
        values = evaluate(temp, tc, rs, (code,))
        if code not in values:
            raise TrimError(f"no sensitivity at code {code}, {temp:g} C")
        return values[code]

    # rs from the sensitivity at code 16, then the gain code
    rs = rs_code(at(ROOM_C, TC_NOMINAL, RS_FIRST, NOMINAL_CODE), RS_FIRST)
    gain = nearest_code(evaluate(ROOM_C, TC_NOMINAL, rs, GAIN_CODES))

    # two tc candidates, each with its own 25 c reading
    first = (TC_NOMINAL, hot_ratio(at(ROOM_C, TC_NOMINAL, rs, gain), at(HOT_C, TC_NOMINAL, rs, gain)))
    code_b = second_candidate(*first, target)
    second = (code_b, hot_ratio(at(ROOM_C, code_b, rs, gain), at(HOT_C, code_b, rs, gain)))
    tc = tc_code(first, second, target)

    # the gain code again at the chosen tc
    gain = nearest_code(evaluate(ROOM_C, tc, rs, GAIN_CODES))
    return {"rs": rs, "tc": tc, "gain": gain, "candidates": (first, second), "target": target}
