"""The row template shared by every cell, in nm, and the rules it must keep.

The cell origin is the lower left corner of the site row, with VSS on y = 0 and VDD on
y = HEIGHT. Every number that a generator uses is here or in the rule table, and
violations() holds the template against the rules, so a change that breaks one is caught
before any layout is drawn.
"""

import dataclasses

from .rules import NBULAY_SIZING, RULES


@dataclasses.dataclass(frozen=True)
class Template:
    height: int = 5040
    site_width: int = 480
    site_name: str = "sfg_core"
    m1_pitch: int = 420
    m1_offset: int = 210
    m2_pitch: int = 480
    m2_offset: int = 240
    rail_width: int = 440
    # NWell, from its lower edge to its upper edge, and past both cell sides
    nwell_bottom: int = 2500
    nwell_top: int = 5430
    nwell_overhang: int = 240
    # pSD: the PMOS band and the ptap strip under VSS
    psd_band: tuple = (2700, 4860)
    psd_strip: tuple = (-180, 180)
    psd_overhang: int = 100
    # tie strips of Activ, centred on each rail edge
    tie_half_width: int = 150
    tie_contact_offset: int = 160
    # device regions
    nmos_bottom: int = 480
    nmos_top_limit: int = 2090
    pmos_bottom_limit: int = 3000
    pmos_top: int = 4560

    @property
    def vss_strip(self):
        return (-self.tie_half_width, self.tie_half_width)

    @property
    def vdd_strip(self):
        return (self.height - self.tie_half_width, self.height + self.tie_half_width)

    def m1_track(self, k):
        return self.m1_offset + self.m1_pitch * k

    def m2_track(self, k):
        return self.m2_offset + self.m2_pitch * k

    def tie_contacts(self, width):
        """x of the left edge of every tie contact in a cell of this width."""
        pitch = self.site_width
        return [x for x in range(self.tie_contact_offset, width, pitch) if x + RULES["Cnt.a"] + RULES["Cnt.c"] <= width]

    def signal_tracks(self):
        """Metal1 tracks clear of the rails: k = 1 to 10."""
        return [k for k in range(1, self.height // self.m1_pitch)
                if self.m1_track(k) - RULES["M1.a"] // 2 - self.rail_width // 2 >= RULES["M1.b"]
                and self.height - self.rail_width // 2 - self.m1_track(k) - RULES["M1.a"] // 2 >= RULES["M1.b"]]


TEMPLATE = Template()


def violations(template=TEMPLATE, rules=RULES):
    """Rules that the template's own numbers break: [(rule, what)]. Empty when the template holds."""
    t, r, found = template, rules, []

    def need(name, value, least):
        if value < least:
            found.append((name, f"{value} nm where at least {least} nm is needed"))

    contact = r["Cnt.a"]
    vss_lo, vss_hi = t.vss_strip
    vdd_lo, vdd_hi = t.vdd_strip
    if t.height % t.m1_pitch:
        found.append(("height", f"{t.height} nm is not a whole number of Metal1 pitches of {t.m1_pitch} nm"))
    need("NW.e", t.nwell_top - vdd_hi, r["NW.e"])
    need("NW.e", t.nwell_overhang, r["NW.e"])
    need("NW.c", t.pmos_bottom_limit - t.nwell_bottom, r["NW.c"])
    need("NW.d", t.nwell_bottom - t.nmos_top_limit, r["NW.d"])
    need("NW.f", t.nwell_bottom - vss_hi, r["NW.f"])
    need("NW.a", t.nwell_top - t.nwell_bottom, r["NW.a"])
    if t.nwell_top - t.nwell_bottom >= 2 * NBULAY_SIZING:
        found.append(("nBuLay", f"a row's NWell is {t.nwell_top - t.nwell_bottom} nm high, so the kit's deck generates "
                                f"nBuLay in it (from {2 * NBULAY_SIZING} nm)"))
    need("pSD.i", t.pmos_bottom_limit - t.psd_band[0], r["pSD.i"])
    need("pSD.i", t.psd_band[1] - t.pmos_top, r["pSD.i"])
    need("pSD.j", t.nmos_bottom - t.psd_strip[1], r["pSD.j"])
    need("pSD.d", t.psd_band[0] - t.nmos_top_limit, r["pSD.d"])
    need("pSD.d1", vdd_lo - t.psd_band[1], r["pSD.d1"])
    need("pSD.c1", t.psd_strip[1] - vss_hi, r["pSD.c1"])
    need("pSD.c1", vss_lo - t.psd_strip[0], r["pSD.c1"])
    need("pSD.c1", t.psd_overhang, r["pSD.c1"])
    need("pSD.a", t.psd_strip[1] - t.psd_strip[0], r["pSD.a"])
    need("pSD.a", t.psd_band[1] - t.psd_band[0], r["pSD.a"])
    need("Cnt.g1", (t.height - contact // 2) - t.psd_band[1], r["Cnt.g1"])
    need("Cnt.g2", t.psd_strip[1] - contact // 2, r["Cnt.g2"])
    need("Cnt.c", t.tie_half_width - contact // 2, r["Cnt.c"])
    need("Cnt.c", t.tie_contact_offset, r["Cnt.c"])
    need("Cnt.b", t.site_width - contact, r["Cnt.b"])
    need("M1.c1", t.rail_width // 2 - contact // 2, r["M1.c1"])
    need("Act.b", t.nmos_bottom - vss_hi, r["Act.b"])
    need("Act.b", vdd_lo - t.pmos_top, r["Act.b"])
    need("Act.a", 2 * t.tie_half_width, r["Act.a"])
    need("M1.a", t.rail_width, r["M1.a"])
    need("M1.b", t.m1_pitch - r["M1.a"], r["M1.b"])
    need("M2.b", t.m2_pitch - r["M2.a"], r["M2.b"])
    need("M1.b", t.m1_track(1) - r["M1.a"] // 2 - t.rail_width // 2, r["M1.b"])
    if t.m2_offset * 2 != t.site_width:
        found.append(("site", "a Metal2 track must run through the centre of every site"))
    if len(t.signal_tracks()) != 10:
        found.append(("tracks", f"{len(t.signal_tracks())} Metal1 signal tracks clear of the rails, not 10"))
    for value in (t.height, t.site_width, t.nwell_bottom, t.nwell_top, t.nwell_overhang, *t.psd_band, *t.psd_strip,
                  t.psd_overhang, t.tie_half_width, t.nmos_bottom, t.pmos_top, t.pmos_bottom_limit, t.nmos_top_limit):
        if value % r["grid"]:
            found.append(("grid", f"{value} nm is off the {r['grid']} nm grid"))
    return found
