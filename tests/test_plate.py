import pytest

from plate_sim import run_case

PHASE_SIGN = [1, 1, -1, -1]


def phases(field, temp_c=25, tcres=1, tchall=0):
    figures = run_case("plate_phases.sp", field=field, temp_c=temp_c, tcres=tcres, tchall=tchall)
    return [figures[f"phase{k}_v"] for k in range(4)], figures["plate_a"]


def test_hall_voltage_in_every_phase():
    at_zero, _ = phases(0)
    at_ten, _ = phases(10)
    for k in range(4):
        assert at_ten[k] - at_zero[k] == pytest.approx(PHASE_SIGN[k] * 816e-6, rel=0.01)


def test_raw_offset_flips_between_phases_0_and_1():
    at_zero, _ = phases(0)
    assert abs(at_zero[0]) == pytest.approx(5e-3, rel=0.05)
    assert at_zero[1] == pytest.approx(-at_zero[0], rel=0.05)
    assert at_zero[0] * at_zero[1] < 0


def test_spun_sum_cancels_offset():
    at_zero, _ = phases(0)
    at_ten, _ = phases(10)
    spun = sum(sign * value for sign, value in zip(PHASE_SIGN, at_ten)) / 4
    assert sum(sign * value for sign, value in zip(PHASE_SIGN, at_zero)) == pytest.approx(0, abs=1e-9)
    assert spun == pytest.approx(816e-6, rel=0.01)


def test_plate_current_follows_resistance_law():
    _, warm = phases(0, temp_c=25)
    _, cold = phases(0, temp_c=-40)
    _, hot = phases(0, temp_c=125)
    assert warm == pytest.approx(0.5e-3, rel=0.01)
    assert cold == pytest.approx(0.72e-3, rel=0.02)
    assert hot == pytest.approx(0.31e-3, rel=0.03)


def test_plate_current_fixed_without_tc_res():
    _, cold = phases(0, temp_c=-40, tcres=0)
    assert cold == pytest.approx(0.5e-3, rel=0.01)


@pytest.mark.parametrize("temp_c, ratio", [(-40, 1.43), (125, 0.62)])
def test_mobility_ratio(temp_c, ratio):
    at_zero, _ = phases(0, temp_c=temp_c, tchall=1)
    at_ten, _ = phases(10, temp_c=temp_c, tchall=1)
    assert (at_ten[0] - at_zero[0]) / 816e-6 == pytest.approx(ratio, rel=0.02)


def test_hall_term_ignores_temperature_without_tc_hall():
    at_zero, _ = phases(0, temp_c=125)
    at_ten, _ = phases(10, temp_c=125)
    assert at_ten[0] - at_zero[0] == pytest.approx(816e-6, rel=0.01)


def test_missing_parameter_line_fails(tmp_path, monkeypatch):
    import plate_sim
    (tmp_path / "bad.sp").write_text("no params\n.end\n")
    monkeypatch.setattr(plate_sim, "CASES", tmp_path)
    with pytest.raises(ValueError):
        plate_sim.run_case("bad.sp", field=0)
