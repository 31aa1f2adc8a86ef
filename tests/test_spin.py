import pytest

import spin
from frontend_run import RunError


def measured(out_f0=0.0001, out_f1=0.0001 + 0.0816, isupply=1.35e-3, iplate=0.49e-3):
    return {"spin_out_f0": out_f0, "spin_out_f1": out_f1, "spin_valid": 1.2,
            "spin_isupply": isupply, "spin_iplate": iplate}


def test_known_rows():
    rows = spin.figures(measured())
    # 10 mT at 81.6 uV/mT is 816 uV, so 81.6 mV of step is a gain of 100
    assert rows["chain_gain"] == pytest.approx(100, rel=1e-9)
    assert rows["sens_mv_per_mt"] == pytest.approx(8.16, rel=1e-9)
    assert rows["offset_uv"] == pytest.approx(1.0, rel=1e-9)
    assert rows["idd_ma"] == pytest.approx(0.86, rel=1e-9)


def test_offset_is_a_magnitude_of_either_sign():
    plus = spin.figures(measured(out_f0=0.0005, out_f1=0.0005 + 0.0408))
    minus = spin.figures(measured(out_f0=-0.0005, out_f1=-0.0005 + 0.0408))
    assert plus["offset_uv"] == pytest.approx(10.0, rel=1e-9)
    assert minus["offset_uv"] == pytest.approx(10.0, rel=1e-9)
    assert plus["sens_mv_per_mt"] == pytest.approx(4.08, rel=1e-9)


@pytest.mark.parametrize("values", [measured(out_f1=0.0001 - 0.0816), measured(out_f1=0.0001),
                                    measured(out_f1=float("nan"))])
def test_swapped_or_flat_step_fails(values):
    with pytest.raises(RunError):
        spin.figures(values)


def test_missing_value_fails():
    values = measured()
    del values["spin_iplate"]
    with pytest.raises(RunError):
        spin.figures(values)


def test_deck_saves_every_enable_that_the_ordering_reads():
    deck = spin.deck_text([])
    for name in spin.ENABLES:
        assert f"v(xfe.xcore.{name})" in deck
    assert sorted(spin.ENABLES) == sorted(set(spin.spin_edges.SIGNALS))
    for name in spin.NAMES:
        assert f'echo "{name} = ' in deck
