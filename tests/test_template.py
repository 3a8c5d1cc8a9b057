import dataclasses

import pytest

from sfg.rules import RULES, rule
from sfg.template import TEMPLATE, violations


def test_template_keeps_every_rule():
    assert violations() == []


def test_template_numbers():
    t = TEMPLATE
    assert (t.height, t.site_width, t.rail_width) == (5040, 480, 440)
    assert (t.nwell_bottom, t.nwell_top, t.nwell_overhang) == (2500, 5430, 240)
    assert t.psd_band == (2700, 4860) and t.psd_strip == (-180, 180)
    assert [t.m1_track(k) for k in t.signal_tracks()] == [210 + 420 * k for k in range(1, 11)]
    assert [t.m2_track(k) for k in range(3)] == [240, 720, 1200]


# (field, value just past the rule, the rule it breaks)
PAST = [
    ("nwell_top", 5425, "NW.e"),
    ("nwell_overhang", 235, "NW.e"),
    ("nwell_bottom", 2395, "NW.d"),
    ("nwell_bottom", 2440, "nBuLay"),
    ("nmos_top_limit", 2195, "NW.d"),
    ("pmos_bottom_limit", 2805, "NW.c"),
    ("pmos_bottom_limit", 2995, "pSD.i"),
    ("pmos_top", 4565, "pSD.i"),
    ("nmos_bottom", 475, "pSD.j"),
    ("psd_band", (2700, 4865), "pSD.d1"),
    ("psd_band", (2700, 4875), "Cnt.g1"),
    ("psd_strip", (-180, 175), "pSD.c1"),
    ("psd_strip", (-175, 180), "pSD.c1"),
    ("psd_overhang", 25, "pSD.c1"),
    ("tie_half_width", 145, "Cnt.c"),
    ("rail_width", 150, "M1.a"),
    ("m1_pitch", 335, "M1.b"),
    ("height", 5045, "height"),
    ("m2_offset", 245, "site"),
]


@pytest.mark.parametrize("field,value,name", PAST, ids=[f"{f}-{n}" for f, _, n in PAST])
def test_just_past_a_rule_is_caught(field, value, name):
    broken = dataclasses.replace(TEMPLATE, **{field: value})
    assert name in [found for found, _ in violations(broken)]


def test_a_tighter_rule_table_is_caught():
    stricter = dict(RULES, **{"NW.e": RULES["NW.e"] + 5})
    assert "NW.e" in [found for found, _ in violations(rules=stricter)]


def test_unknown_rule_is_refused():
    with pytest.raises(KeyError, match="NW.z"):
        rule("NW.z")
