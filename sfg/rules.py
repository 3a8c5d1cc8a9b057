"""The SG13G2 design rules that the generators use, in nm, by the kit's rule names."""

RULES = {
    # NWell
    "NW.a": 620,    # width
    "NW.c": 310,    # enclosure of P+Activ
    "NW.d": 310,    # space to external N+Activ
    "NW.e": 240,    # enclosure of an NWell tie in N+Activ
    "NW.f": 240,    # space to a substrate tie in P+Activ
    # Activ
    "Act.a": 150,   # width
    "Act.b": 210,   # space
    "Act.c": 230,   # drain/source extension past GatPoly
    "Act.d": 122_000,  # area, nm2 (0.122 um2)
    # GatPoly
    "Gat.a": 130,   # width
    "Gat.b": 180,   # space
    "Gat.c": 180,   # end cap past Activ
    "Gat.d": 70,    # space to Activ
    "Gat.e": 90_000,   # area, nm2 (0.09 um2)
    # pSD
    "pSD.a": 310,   # width
    "pSD.b": 310,   # space
    "pSD.c": 180,   # enclosure of P+Activ in NWell
    "pSD.c1": 30,   # enclosure of P+Activ in PWell
    "pSD.d": 180,   # space to N+Activ in PWell
    "pSD.d1": 30,   # space to N+Activ in NWell
    "pSD.i": 300,   # enclosure of a PFET gate
    "pSD.j": 300,   # space to an NFET gate
    # Cont
    "Cnt.a": 160,   # width, exact
    "Cnt.b": 180,   # space
    "Cnt.c": 70,    # Activ enclosure
    "Cnt.d": 70,    # GatPoly enclosure
    "Cnt.e": 140,   # Cont on GatPoly to Activ
    "Cnt.f": 110,   # Cont on Activ to GatPoly
    "Cnt.g1": 90,   # pSD space to Cont on nSD-Activ
    "Cnt.g2": 90,   # pSD overlap of Cont on pSD-Activ
    # Metal1
    "M1.a": 160,    # width
    "M1.b": 180,    # space
    "M1.c": 0,      # enclosure of Cont
    "M1.c1": 50,    # end-cap enclosure of Cont
    "M1.d": 90_000,    # area, nm2 (0.09 um2)
    "M1.e": 220,    # space where one line is over 0.3 um wide and they run over 1 um
    # Via1 and Metal2
    "V1.a": 190,    # width, exact
    "V1.b": 220,    # space
    "V1.c": 10,     # Metal1 enclosure
    "V1.c1": 50,    # Metal1 end-cap enclosure
    "M2.a": 200,    # width
    "M2.b": 210,    # space
    "M2.c": 5,      # enclosure of Via1
    "M2.c1": 50,    # end-cap enclosure of Via1
    # grid
    "grid": 5,
}

# The kit's DRC deck generates nBuLay (for its 5.3 rules) wherever NWell outlives sizing by -1.495 um. One row's NWell
# must stay narrower than twice that: otherwise a strip of nBuLay runs along each row, and where placement leaves gaps
# in two abutting rows, such a strip ends closer than NBL.b (1.5 um) to the two rows' common nBuLay.
NBULAY_SIZING = 1495

AREA_RULES = {"Act.d", "Gat.e", "M1.d"}


def rule(name):
    """A rule's value in nm (areas in nm2); an unknown name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no SG13G2 rule '{name}' in the rule table") from None
