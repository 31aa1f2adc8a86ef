import re
import tomllib

import pytest

from conftest import ROOT

CROSSINGS = ROOT / "bench" / "crossings.toml"
LIMITS = ROOT / "signoff" / "hall.limits.toml"
CORE_SUPPLY = {3.0: 1.08, 3.3: 1.2, 3.6: 1.32}


def corners(path):
    return tomllib.loads(path.read_text())["corner"]


def block_decks():
    return [ROOT / bench["deck"] for bench in tomllib.loads(CROSSINGS.read_text())["bench"]]


@pytest.mark.parametrize("corner", corners(CROSSINGS) + corners(LIMITS), ids=lambda corner: corner["name"])
def test_core_supply_follows_the_analog_supply(corner):
    assert corner.get("params", {}).get("vddd") == CORE_SUPPLY[corner["vdd"]]


def test_hall_coefficient_only_on_the_plate_corners():
    with_hall = sorted(corner["name"] for corner in corners(CROSSINGS) + corners(LIMITS)
                       if corner.get("params", {}).get("tc_hall"))
    assert with_hall == ["tt_hall_cold", "tt_hall_hot"]
    assert all(corner["params"]["tc_hall"] == 1 for corner in corners(CROSSINGS)
               if corner["name"] in with_hall)


# decks that step the temperature themselves, across the mode's -40 to 125 C
TEMPERATURE_STEPPED = {"bias_biasbuf_cm_dc"}


@pytest.mark.parametrize("deck", block_decks(), ids=lambda deck: deck.stem)
def test_block_bench_takes_its_corner_from_the_header(deck):
    text = deck.read_text().lower()
    assert not re.search(r"^\s*\.(temp|lib)\b", text, flags=re.MULTILINE)
    if deck.stem not in TEMPERATURE_STEPPED:
        assert not re.search(r"\btemp\s*=", text, flags=re.MULTILINE)
    assert re.search(r"^vdd\s+\S+\s+0\s+(dc\s+)?(\{vdd\}|pwl\(.*\{vdd\})", text, flags=re.MULTILINE)
