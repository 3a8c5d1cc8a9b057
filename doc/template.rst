Row template
============

Every cell of the library is drawn on one row template, taller than the kit's 3.78 um so that a
storage cluster can carry its own guard ring. The numbers below are the ones in ``sfg/template.py``
and ``sfg/rules.py``. The generators take every coordinate from there, and
``sfg.template.violations()`` holds the template against the kit's rules before anything is drawn.

The numbers were confirmed by the kit's DRC deck through signoff's drc and abutment checks on
sfg_inv_1 and sfg_tap_1, at their default parameters and at both ends of every parameter range
(``make test``, which runs ``signoff run signoff/sfg.toml`` and the two variant runs). The abutment
check places every pair of row cells in every flip, in rows that share rails.

Cell frame
----------

=====================  ===========================================================
Item                   Value
=====================  ===========================================================
Height                 5.04 um, 12 Metal1 pitches of 0.42 um
SITE                   ``sfg_core``, 0.48 x 5.04 um, CLASS CORE, SYMMETRY Y
                       (``lef/sfg_site.lef``)
Cell width             a multiple of 0.48 um
Origin                 lower left corner, VSS rail centred on y = 0
Rails                  Metal1, 0.44 um wide, centred on the cell edge: VSS at y = 0,
                       VDD at y = 5.04 um
Metal1 tracks          horizontal, y = 0.21 + 0.42 k um, ten signal tracks (k = 1 to 10)
Metal2 tracks          vertical, x = 0.24 + 0.48 k um, one through each site centre
Pins                   Metal1 (8/0 with 8/2 and a label on 8/25), each covering at
                       least one Metal2 track crossing where a Via1 fits
=====================  ===========================================================

Wells, implants and ties
------------------------

=====================  ===========================================================
Item                   Value
=====================  ===========================================================
NWell                  y = 2.50 um to 5.43 um, and 0.24 um past both cell sides
pSD, PMOS band         y = 2.70 um to 4.86 um, 0.10 um past both cell sides
pSD, ptap strip        y = -0.18 um to 0.18 um, 0.10 um past both cell sides
Tie strips             0.30 um of Activ centred on each rail edge, full cell width
                       (ptap under pSD at VSS, ntap at VDD)
Tie contacts           x = 0.16 + 0.48 k um, centred on the rail edge
NMOS Activ             from y = 0.48 um up to at most 2.09 um
PMOS Activ             within y = 3.00 um to 4.56 um
=====================  ===========================================================

The NWell top at 5.43 um leaves 0.24 um of NWell over the ntap strip, which ends 0.15 um past
the VDD edge (NW.e). The NWell reaches 0.24 um past each side so that NW.c and NW.e hold at the
end of a row. A PFET gate sits at least 0.30 um inside the pSD band (pSD.i) and an NFET gate
0.30 um from the ptap strip's pSD (pSD.j). The ntap strip starts 0.03 um above the band
(pSD.d1) and its contacts 0.10 um above it (Cnt.g1).

The NWell is 2.93 um high. The kit's DRC deck generates nBuLay, for its 5.3 rules, wherever
NWell is left after sizing by -1.495 um, so in a lone row of NWell 2.99 um high or more it
generates a strip along the row. Two abutting rows share an NWell 5.08 um high and always
generate nBuLay; where placement leaves gaps in both rows, a lone row's strip ends closer than
NBL.b (1.5 um) to that common nBuLay. With the NWell from 2.40 um (3.03 um high), the
abutment check of ``signoff run --only drc,abutment,lvs,lef`` (2026-12-20) failed NBL.b twice
in its array once sfg_dlhq_1 was 46.08 um wide; the template now refuses an NWell of 2.99 um
or more.

Tap policy
----------

Every cell carries both tie strips, contacted to its rails as the kit's cells are, so LU.a and
LU.b hold in any placement and no tap is needed between cells. sfg_tap_1 is the row's end cap
and can also be placed wherever more ties are wanted. It adds a ptap bar from the VSS strip up
to 0.24 um below the NWell (NW.f) and an ntap bar from the VDD strip down to 0.24 um inside the
NWell (NW.e), and it leaves out the PMOS pSD band so that the ntap bar can reach down. Its pSD
stays at least 0.30 um from both sides, clear of any neighbour's NMOS. Its width is a parameter
from 0.96 um to 4.80 um.

Cells with many devices
-----------------------

The latch and the primitive stages are drawn by a small row compiler (``sfg/stack.py`` and
``sfg/route.py``). A cell is one row of slots from left to right. A contact slot holds an NMOS
and a PMOS contact column, a gate slot an NMOS and a PMOS gate, either on one poly line or split
into two nets, and diffusion runs between the contact slots that bound it, so neighbouring gates
form a series stack. Slot centres are at least 0.41 um apart, so that two Via1 of one net on a
track keep V1.b. Every signal net has one vertical Metal1 bar (0.21 um wide) in each of its slots,
and the poly of every gate is contacted inside the band between the NMOS and PMOS Activ, with the
pads of neighbouring gates staggered by 0.48 um where their pads would come closer than Gat.b. A
long gate's pad is as wide as the gate. A split slot gives each of its two bars at least 0.43 um
of length (M1.d). A gate with an NMOS or a PMOS device only has a bar over the whole band, which
is how sfg_dlhq_1 reaches the PMOS clock devices on GATE from GATE's spine on the lowest track.
A gate on a rail (the always-on long NMOS of each late clock, whose gate is VDD) takes a Metal1
bar from its pad to that rail instead, so it can't be a split slot.

=====================  ===========================================================
Item                   Value
=====================  ===========================================================
Metal2                 horizontal only, on the Metal1 tracks k = 1 to 10
                       (y = 0.63 um to 4.41 um), 0.20 um wide
Metal2 band            y = 0.53 um to 4.51 um, written to the LEF as OBS, and as
                       pin shapes for the pins that run on it
Track changes          along a net's own bar, or through a Metal1 jumper in a slot
                       that holds no signal bar
Pin spines             in sfg_dlhq_1, D runs on track 10 and GATE on track 1
                       over the three branch fronts, as part of the pin; Q is a
                       Metal1 bar that reaches track 10 on a Metal2 track, kept
                       clear for the block's router
Tie bars               a ptap bar up to 0.24 um below the NWell and an ntap bar down
                       to 0.24 um inside it, 0.60 um from the nearest device slot,
                       with the pSD band cut around the ntap bar
=====================  ===========================================================

The latch's storage clusters are bounded by tie bars. The cluster that holds n3b (cg-inv1 and
the keeper) has bars of its own at the left end, C3 (qb) has its own in the middle, and the
resilient cell shares its ring with branch 2's front at the right end. Each branch has its own
input inverter from D and its own clock inverter from GATE, and the three fronts sit in the
middle of the cell, so D and GATE run only over them. The kit's DRC deck is run on every primitive at both ends of its parameter
ranges, and at the odd values next to those ends, by ``python -m sfg.primitives_drc`` in
``make test``, because signoff checks only library cells.

Metal3 in the band
------------------

sfg_dfrbq_1 needs more horizontal wiring than the band's ten Metal2 tracks, so its row is
routed on Metal3 as well, on the same ten tracks and also horizontal; sfg_dlhq_1 and the other
cells stay on Metal2 alone. A first proposal put twelve clock and reset nets on Metal3 spines of
their own and was found failing by a fresh reviewer (findings 26 to 30 of
``doc/design_review.rst``); this one replaced it and went to another (findings 41 to 44).

The router joins every net on either layer. A net reaches its Metal1 bars through Via1 on Metal2
only and changes layer through Via2 on one track at one slot, stacked on a Via1 where it drops to
a bar. No track or layer is given to a net in advance, so the two nets of a split slot take their
Via1 where their bars reach (finding 26). In the kit's deck, Metal3 has the width, space,
enclosure, area and density rules of Metal2, and Via2 the width and space of Via1; V2.c, the
Metal2 enclosure of Via2, is 0.005 um, looser than V1.c. The router therefore keeps the same
clearances on both layers. A wire between two neighbouring slots is at least 0.73 um long, which
meets M2.d and M3.d, and a Via2 whose wire on a layer would otherwise be a single landing takes
the next slot on the same track as well, as a wire of its net (finding 27). At the 0.41 um pitch
such a drop keeps another net's via, wire end or drop out of four slots on its track, from the
slot before it to the second after its landing (finding 43); the router sees that as it sees any
wire's clearance, although it chooses the landing's side only after its search. Both layers end
at least 0.14 um inside the cell side, so abutted cells keep M2.b and M3.b (finding 30).

=====================  ===========================================================
Item                   Value
=====================  ===========================================================
Metal3                 horizontal only, on the band's tracks k = 1 to 10, 0.20 um
                       wide, in cells whose class asks for it (sfg_dfrbq_1)
Via2                   0.19 um, on a track at a slot, stacked on a Via1 where the
                       net drops to a bar
Routing                A* with negotiated congestion over slots, tracks and both
                       layers, at most 300 rounds; Metal3 costs 0.7 of Metal2 per
                       length and a layer change as much as a Metal1 jumper
Kept apart             nets that a cell names (in sfg_dfrbq_1, qb and qs of each
                       latch against every clock net, n3b against cb3) take no
                       track beside such a net's on the same layer, nor its track
                       on the other layer
Pins                   Metal1 bars; one bar of each pin reaches the top track,
                       which is kept clear of other nets' Metal2 over it (of
                       every net's in a two-layer row, whose Metal2 is all OBS)
LEF                    Magic's ``lef write -toplayer -pinonly``, so the labelled
                       Metal1 bars are the pins and Metal2 and Metal3 are OBS
=====================  ===========================================================

With ``-toplayer`` alone Magic writes the topmost layer of a pin's net as the pin, which would
make CLK a Metal3 pin (finding 41), so the flip-flop's class asks for ``-pinonly`` as well; the
latch keeps ``-toplayer``, whose D and GATE pins are their Metal2 spines. Over the flip-flop the
block's router can't use Metal3, so it passes on Metal5 or goes round.

``python -m study.floorplan`` counts, at each cut, the nets that cross it or end at either slot
beside it, and searches the order of the stage groups for the fewest at the busiest cut, then the
shortest wiring, among orders that keep the diffusions of n3b and qb of each latch at least seven
slots apart. It does not count landings or the split slots' constraints, so the router is the
test of fit (finding 44). Each slot over which a clock net runs with qb of either latch or with
the slave's qs counts six times a slot of other wiring, since the router must keep those nets
apart there. The order in ``sfg/cells/dfrbq.py`` is the second seed's of a search of 8000 moves,
made before the late clocks took their capacitors, with 17 nets at its busiest cut against the
twenty places of the two layers; on the rows as they are now the same search gives another order.
The router joins it in 140 rounds with qb and qs of both latches kept apart from the clock nets
and n3b from cb3. Of the nine orders tried on the present rows before the access places were
kept from every net (this one and eight seeds of the present search, those with qb and qs kept
apart only), it was the only one that the router joined in 300 rounds.

Rows in a block
---------------

The platform in ``flow/platform`` places sfg_tap_1 at both ends of every row (``tapcell.tcl``,
with ``place_endcaps``) and no tap inside a row, and it fills the gaps with sfg_fill_1 and
sfg_fill_2 only. The fill cells carry the rails, tie strips, NWell and pSD band of the template,
so these run unbroken along a filled row. Each row of the demonstration block ``flow/block``
starts and ends with an inverter fixed right beside the end caps (``pin_ends.tcl``), so a logic
cell meets an end cap at both row ends. In the routed block of ``make`` on 2026-12-20, signoff's
routed check found no DRC violation and matched LVS with every row cell used.

Parameter ranges
----------------

================  ==========  ==================  =============================
Cell              Parameter   Range               Default
================  ==========  ==================  =============================
sfg_inv_1         wn          0.30 to 1.50 um     0.74 um
sfg_inv_1         wp          0.30 to 1.56 um     1.12 um
sfg_tap_1         width       0.96 to 4.80 um     0.96 um, in steps of 0.48 um
sfg_fill_1        none                            0.48 um wide
sfg_fill_2        none                            0.96 um wide
sfg_dlhq_1        wn_out      0.30 to 1.50 um     1.00 um, output NMOS
sfg_dlhq_1        wp_out      0.30 to 1.56 um     1.52 um, output PMOS
sfg_dlhq_1        l_keeper    0.50 to 2.00 um     1.00 um, the keeper's long devices
sfg_dlhq_1        l_delay     3.00 to 8.00 um     3.00 um, the late clock's long NMOS
================  ==========  ==================  =============================

The primitive PCells (sfg_prim_tg, sfg_prim_cginv, sfg_prim_c2, sfg_prim_c3 with wn 0.30 to
0.74 um and wp 0.30 to 1.12 um, sfg_prim_keeper with w 0.30 to 0.74 um and l 0.13 to 2.00 um)
are building blocks, not library cells of the LEF and Liberty views. They are in the ``SFG``
PCell library beside the cells, so they can be placed and re-parameterised in KLayout's editor.

Widths and lengths are on the kit's 5 nm grid, and every value of that grid within a range is
allowed. A gate whose length is an odd multiple of 5 nm (0.535 um, say) reaches 5 nm further to
the right of its slot centre than to the left, so that both its edges stay on the grid, and the
row compiler spaces each neighbour from the side that faces it. The drawing layer refuses any box
off the grid, so a parameter set that would give one fails with an error instead of a layout.

The low and high ends of every range, and the odd multiples of each step next to them (0.305 and
0.735 um for a width from 0.30 to 0.74 um, 1.44 and 4.32 um for the tap's width), are built by
``python -m sfg.variants`` and go through signoff's drc, abutment, lvs and lef checks in
``make test``. The primitives are run through the kit's DRC deck at the same four values by
``python -m sfg.primitives_drc``. pytest builds every admitted value of every parameter of the
inverter, the tap and the primitives, and the latch at the odd values next to its ends and at
l_keeper = 0.535 and 1.005 um, where the first version came out off the grid.
