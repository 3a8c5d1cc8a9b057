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

Proposed change: Metal3 spines for the flip-flop
-------------------------------------------------

This change is proposed and not built. The flip-flop's stage groups need more horizontal wiring
than the band's ten Metal2 tracks: the best order that ``python -m study.floorplan`` found on
2026-12-20 has 15 nets crossing its busiest cut (``doc/flipflop.rst``). We propose that a cell
may run some nets on horizontal Metal3 spines, one net per spine, at the y of the band's tracks
k = 1 to 10. A spine drops to each of its net's Metal1 bars through Via2, a Metal2 landing pad of
at least 0.144 um2 (M2.d) and Via1, stacked at the bar's slot on the spine's track, so that the
pad takes that Metal2 place from the other nets and the spine itself takes no Metal2 track.
Metal3 widths, spaces and enclosures come from the kit's deck (M3.a, M3.b, M3.c, M3.c1, M3.d,
V2.a, V2.b, V2.c, V2.c1), and Magic's ``lef write`` puts the spines into the LEF's OBS as
shapes, as it does the band's Metal2 wires. In the block, Metal3 is a horizontal routing layer,
so the router must pass over such a cell on Metal5 or go round it.

For sfg_dfrbq_1 the spines would carry the CLK pin, the branch clocks cb1, cb2, cb3 and ck3,
RESET_B and the six branch reset nets. With those twelve nets on spines, ``python -m
study.floorplan --spines CLK,cb1,cb2,cb3,ck3,r1,rb1,r2,rb2,r3,rb3,RESET_B`` found an order on
2026-12-20 whose busiest cut has 8 Metal2 nets and whose busiest Metal3 cut has 8 spines, both
within the ten tracks. That count leaves out the Metal2 places that the landing pads take, the split slots and
the via spacing, so it shows only that the change is not ruled out by counting.

A fresh reviewer found five faults in this proposal (findings 26 to 30 of
``doc/design_review.rst``), three of them serious. A split slot's NMOS spine must lie two tracks
below its PMOS spine, which no track pair satisfies for both TGs of branch 1 or 2 as they are
drawn; a landing pad that meets M2.d takes about 0.72 um of its track, and counting pads the
orders need 11 or 12 Metal2 places at some cut; and CLK and RESET_B must stay Metal1 pins, since
whole Metal3 spine pins made the block's pin access take about 13 core-minutes and a band
rectangle as OBS left CLK with no access point. The proposal is therefore not ready to draw: the
TGs of branches 1 and 2 need split gate slots, the floorplan study must count pads and spine ends,
and the change must be reviewed again.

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
sfg_dlhq_1        l_delay     3.00 to 8.00 um     5.00 um, the late clock's slow NMOS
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
