Flip-flop with reset
====================

sfg_dfrbq_1 is two latches of the second version in series. The master is open while CLK is low
and the slave while CLK is high, so Q takes D at the rising CLK edge. RESET_B low sets Q to 0 in
either clock phase. The schematic is ``cells/sfg_dfrbq_1.spice``, written by hand; its nets carry
the latch's names with ``m_`` for the master and ``s_`` for the slave.

=========  =========  ================================================
Pin        Direction  Function
=========  =========  ================================================
CLK        input      rising edge captures D
D          input      data
RESET_B    input      asynchronous clear, active low
Q          output     the stored level
=========  =========  ================================================

Branches and clocks
-------------------

Each branch has one inverter of CLK (cb1, cb2, cb3), and with the CLK pin itself that pair clocks
the branch's TG in the master and in the slave and the hold devices of its C-element (CE_B for
branch 1, CE_C for branch 2, cg-inv2 for branch 3) in both latches. The master's TG3 is the one
exception. Branch 3 has a second inverter of CLK, ck3, and master TG3 takes c3 = !ck3 and
c3m = !c3, so that it opens only once slave TG3 (on CLK and cb3) has closed at the falling CLK
edge. Each device of master TG3 has a series device next to master qs, a PMOS on CLK and an NMOS
on cb3, so master TG3 conducts only while CLK is low, closes with CLK itself at the rising edge
(the hold time of D is then negative, finding 35), and can't be opened by a strike on ck3, c3 or
c3m while CLK is high (finding 31). ck3 also starts both late clocks, so that a strike on cb3
can't both open a TG3 and re-arm a late clock (finding 23 of ``doc/design_review.rst``), and the
master's late-clock PMOS on c3 has a series PMOS on CLK, so a strike on c3 while CLK is high
can't re-arm the master's late clock either. Slave TG3's PMOS on cb3 has a series PMOS on se, the
slave's own inverter of CLK, so that a pull-down on cb3 while CLK is low can't open it (finding
32); se also drives slave cg-inv2's hold NMOS instead of cb3.

The master's inputs are NAND gates of D and each branch's reset, so an open master writes a 0
while RESET_B is low. The slave's branch 1 and 2 take inverting C-elements of all three master
copies (n1, n2, qs), which float while any two disagree, drawn at twice the TGs' widths so that
a short CLK-high pulse still writes the slave (finding 34), and slave branch 3 takes master qs
through an inverter of its own. The plan asks for filters of (n1, qs) and (n2, qs). Those let a
master pair <n1, qs> struck before the falling edge write two slave copies wrong, which flipped
Q from 50 fC (finding 21), so the filters take the third copy as well; master n2 is only a gate
load on filter 1, so the branch rules below still hold. The slave then holds D's level on qs, and Q is qs through two
inverters. A rising qs comes later than a falling one, since slave TG3's PMOS waits for cb3 and
se and slave cg-inv2's hold NMOS fights it until se falls, so the first inverter (qo) is skewed
to a 0.80 um NMOS and a 0.38 um PMOS and Q's NMOS is 0.74 um against its 1.52 um PMOS, which
brings CLK to Q rise and fall together on the schematic (findings 25 and 33); for the extracted
cell, see sfg:spec:dfrbq_cq_match in ``signoff/pending``.

Each latch has its own late clock, built as in sfg_dlhq_1. The master's (mg3a, mg3ab) is high
while CLK is low and for a window after CLK rises; its slow stage pulls up through a PMOS on c3
in series with one on CLK, and down through a short NMOS on me, an inverter of ck3, in series
with a 3 um NMOS that is always on, against an NMOS capacitor. The slave's (sg3a, sg3ab) is high
while CLK is high and for a window after CLK falls, from a PMOS on ck3 and a short NMOS on se, an
inverter of CLK at 1.00/1.52 um, with the same always-on NMOS and capacitor. Slave TG3 never
takes a late clock, so the
path from CLK to Q is cb3 and se (for the PMOS side), slave TG3 and the output stage.

Reset
-----

Each branch has its own reset pair, rk = !RESET_B and rbk = !rk. A single device on a reset net
forces each storage node of both latches to the level that a stored 0 gives it:

======  =========================  =========================  ======
Node    Master                     Slave                      Branch
======  =========================  =========================  ======
n1      1, PMOS on rb1             0, NMOS on r1              1
qb      0, NMOS on r1              1, PMOS on rb1             1
n2      1, PMOS on rb2             0, NMOS on r2              2
n3      0, NMOS on r3              1, PMOS on rb3             3
n3b     1, PMOS on rb3             0, NMOS on r3              3
qs      1, PMOS on rb3             0, NMOS on r3              3
======  =========================  =========================  ======

The forcing devices are not gated by the clock. The open latch is written with the level that
the forcing gives (the master through its NAND inputs, the slave from the forced master), so no
forcing device fights a TG. In hold, a forcing device fights the C-element or clocked inverter
that drives its node only until that stage's own inputs have been forced.

``study/branches.py`` checks the schematic against three rules. A net of a branch (its data nets
mdik and sdik, its clock pair and its reset pair) touches through a device's channel only the
storage nodes that its branch owns in the table above (n1 and n1b, qb for branch 1; n2 and n2b
for branch 2; n3, n3b and qs for branch 3). No internal net touches both n3b and qb of one
latch. Every storage node of both latches has a device on a reset net between it and a rail. The
late clocks belong to no branch, since they bridge CE_B onto n1 by design as in the latch. Three
hand-made netlists in ``tests/cases`` break one rule each, and ``tests/test_dfrbq_schematic.py``
holds that each is found, that a garbled or foreign netlist fails, and that the schematic, at tt
and ss, takes D at each rising edge, keeps Q still through each falling edge and resets with CLK
high and with CLK low.

Review
------

A fresh reviewer hunted faults in the first draft of this schematic before any layout and stopped
at five, three of them serious: a master <n1, qs> pair just before the falling edge that flips Q
through filter 1 and sdi3, the late windows that give Q a critical charge of 15 to 30 fC around
both edges, and a strike on cb3 that opens a TG3 and re-arms its latch's late clock. They are
findings 21 to 25 of ``doc/design_review.rst``. The three-input filters and ck3 above fix the
first and the third, and ``tests/test_dfrbq_schematic.py`` strikes both cases on the schematic.
The late windows (22), qs held by charge through each window (24) and the third of a difference
between CLK to Q rise and fall (25) are not fixed and stand on the pending list. The revised
schematic went to another fresh reviewer before any layout, who found five more faults
(findings 31 to 35): a strike on ck3 or c3 in the master's window, or on cb3 in the slave's,
still lets Q follow D for up to 1.5 ns, CLK to Q rise still waits for se, the three-input
filters set the least CLK-high pulse, and the hold time of D is positive. The series devices on
master and slave TG3, the wider filters and se inverter and the skewed output stage described
above answer all five on the schematic, and ``tests/test_dfrbq_schematic.py`` runs a case of
each: the reviewers' strikes on ck3, c3 and cb3, a D fall at the rising edge, a 340 ps CLK-high
pulse at ss, and CLK to Q rise and fall (207.5 and 204.2 ps at tt, 324.1 and 323.5 ps at ss, with
50 ps CLK ramps and 10 fF on Q, pytest on 2026-12-21 with the late clocks' long NMOS always on). A third fresh reviewer then found no upset in the
fixed schematic but four timing costs (findings 36 to 39): the least CLK-low pulse grew to about
650 ps at ss, the least CLK-high pulse is still 320 to 340 ps at ss, CLK to Q rise and fall are
3.1% apart at 100 ps slew and 10 fF at tt against the 2% target, and the setup of a rising D grew
to about 525 ps at ss. A wider master TG3 and a further skew of the output stage helped in its
trials; they are not applied yet, since the layout was drawn from this schematic.

Characterisation
----------------

``char/`` characterises a rising-edge flip-flop with an active-low clear through the latch's code
paths: CLK to Q and RESET_B to Q tables, setup and hold of both D edges, recovery and removal of
RESET_B, the least widths of CLK high, CLK low and RESET_B low, pin capacitance, the energy of
quiet edges for each state, and leakage in every stored state, with an ``ff`` group in the
Liberty and ``$setup``, ``$hold``, ``$recrem`` and ``$width`` checks in the Verilog. It was tried
on the kit's sg13g2_dfrbp_1 (its schematic netlist) with ``python -m char.run --cell
sg13g2_dfrbp_1 --jobs 3`` at tt on 2026-12-20, against the kit's own Liberty read between its
index points:

=================================  ===================  ===================
Figure at tt                       char/                kit Liberty
=================================  ===================  ===================
CLK to Q, rise and fall (ps)       235.3 and 214.7      252.6 and 231.9
RESET_B to Q (ps)                  290.6                307.4
setup, D rise and fall (ps)        125.5 and 120.4      126.3 and 123.6
recovery (ps)                      135.3                133.0
D and CLK capacitance (fF)         1.48 and 3.75        1.55 and 2.80
=================================  ===================  ===================

Delays are at 100 ps slews and 10 fF, constraints at 100 ps on both pins. signoff's logic,
liberty and arcs checks passed on that Liberty from a configuration of kind models for the kit
cell, which is not committed. One corner took 11.8 core-minutes. ``tests/test_char_flop_kit.py``
holds one point of each kind against single ngspice runs and the kit's Liberty.

Retention and edge benches
--------------------------

The latch's retention and edge benches (``study/retention.py`` and ``study/edge.py``) run the
flip-flop too when they are given ``--cell sfg_dfrbq_1``. The retention bench writes each value
into four flip-flops and holds it for 200 us, two with CLK low (the slave holds) and two with CLK
high (the master holds). Its figure ``dfrbq_worst_pct`` is the distance of the storage node that
lies farthest from its rail, over both latches, both phases and both values, in percent of VDD
(row dfrbq_retention, at most 10).

The edge bench moves one pin edge across one CLK edge in 5 ps steps, in the six sweeps below, each
in its own ngspice process. Every run starts in the state that the flip-flop holds before the CLK
edge, set by ``.ic`` on the storage nodes of both latches and checked at the start of the run, and
ends 4 ns after the CLK edge, past both late clocks (at ss the master's closed 1.84 ns after CLK
rose and the slave's 1.43 ns after it fell, in a probe run on the schematic whose script was not
kept). A step counts when the copies of either latch
disagree at the end of the run as the latch bench judges them, when the open slave holds another
level than the master after a rising edge, or when Q moves more than 10% of VDD from its rail at a
falling edge, which is case 2 of the second review. ``dfrbq_disagreements`` is the number of steps
that count (row dfrbq_edge, which must be 0).

==============  ====================================  ===========  ===============  =====
Sweep           Pin edge                              CLK edge     Offsets (ps)     Steps
==============  ====================================  ===========  ===============  =====
d_rise_at_rise  D rises                               rising       -700 to 100      161
d_fall_at_rise  D falls                               rising       -700 to 100      161
reset_at_rise   RESET_B is released, D held at 1      rising       -900 to 100      201
d_rise_at_fall  D rises                               falling      -250 to 350      121
d_fall_at_fall  D falls                               falling      -250 to 350      121
reset_at_fall   RESET_B is released, D held at 1      falling      -250 to 350      121
==============  ====================================  ===========  ===============  =====

The ranges follow the flip-flop's own timing. At the rising edge the master captures a D edge that
comes 295 to 300 ps (tt) or 455 to 495 ps (ss) before the CLK edge or earlier, and it follows a
RESET_B release 415 ps (tt) or 680 ps (ss) before the CLK edge or earlier. The rising-edge sweeps
therefore start at least 200 ps ahead of those boundaries at ss and end 100 ps after the edge, so
they cover setup and hold, and recovery and removal, at both corners. A rising-edge sweep whose
first step does not capture the new level cleanly, or whose last step does not keep the old one,
fails. At the falling edge slave TG3 closed 50 to 70 ps after CLK started to fall (cb3 and se
rise) and master TG3 opened about 190 ps after it (c3m rises) at ss in the same probe, and the
falling-edge sweeps reach well past both. The largest time step is 20 ps, because a 5 ps step moved the capture boundary at ss by 2
ps and cost 2.5 times as much.

The figures below are pre-layout figures on the schematic ``cells/sfg_dfrbq_1.spice``, run on
2026-12-21 with::

   .venv/bin/python -m study.retention --cell sfg_dfrbq_1 --netlist cells/sfg_dfrbq_1.spice --corner tt
   .venv/bin/python -m study.edge --cell sfg_dfrbq_1 --netlist cells/sfg_dfrbq_1.spice --corner tt

and the same two commands with ``--corner ss``, each under ``/usr/bin/time``. The locked rows
dfrbq_retention and dfrbq_edge are judged by signoff on the extracted cell, so they stay open
until the benches' entries in ``signoff/sfg.toml`` run the extracted sfg_dfrbq_1.

============================================  ========================  ========================
Figure (schematic)                            tt                        ss
============================================  ========================  ========================
retention, farthest node from its rail        0.00023% of VDD           0.0015% of VDD
where it is                                   m_n3b, D = 1, CLK high    m_n3b, D = 1, CLK high
edge, steps that count (of 886)               0                         0
latest D rise and fall that are captured      -300 and -295 ps          -495 and -455 ps
latest RESET_B release that D = 1 follows     -415 ps                   -680 ps
largest move of Q at a falling edge           0.07% of VDD              0.09% of VDD
retention bench, user and system CPU time     43.0 s                    35.3 s
edge bench, user and system CPU time          2453.4 s                  2459.3 s
============================================  ========================  ========================

The edge bench is expensive. Its 886 runs take about 2.8 s of processor time each, so it costs
about 41 core-minutes per corner against under one for the retention bench. Both corners in CI
would be 82 core-minutes, more than the 25 that ``doc/ci.rst`` gives all the studies together, so
the sweeps or the time step must be revisited before the rows run in ``signoff run``.

Layout
------

The PCell ``sfg_dfrbq_1`` (``sfg/cells/dfrbq.py``) draws the schematic's 194 devices as one row of
27 stage groups built from the latch's stages with the master's and slave's net names, on the
template of ``doc/template.rst``. Every storage cluster (the resilient cell, the n3b cluster and
C3 of each latch) has a tie bar on each side, one between two neighbouring clusters. The TGs are
drawn with their NMOS and PMOS gates in slots of their own, so that no slot splits a clock pair
between CLK and cbk and every clock bar spans the band, and each n3b cluster has a gap between
its keeper and cg-inv1, whose clock gates want the late clock's two nets in opposite orders. The
reset devices stand in split slots in pairs, each pairing a node of the master with one of the
slave, so that no slot holds two nodes of one latch.

Its nets need more horizontal wiring than the band's ten Metal2 tracks (17 at the busiest cut of
the order used), so the row is routed on Metal2 and Metal3 ("Metal3 in the band" in
``doc/template.rst``). The order of the groups is one that ``python -m study.floorplan`` found and
the router joined. The cell is 126.72 um wide (264 sites), 638.67 um2, which is 12.1 times
sg13g2_dfrbp_1's 52.62 um2 against the goal of 6.0; the tie bars, the split TGs and the 0.41 um
slot pitch cost most of it, as in the latch. Building it takes about two minutes of one core,
nearly all of it in the router, which joins the row in 140 of its 300 rounds. Each late clock's
capacitor stands beside the inverter of its slow node (mg3d, sg3d), 0.50 um wide and 0.90 um long;
with the latch's arrangement, ahead of the long NMOS, none of eight orders routed. The PCell has
no parameters yet.

qb of each latch floats while a capture turns the latch's copies over, qs from the edge that
closes the latch until its late clock turns cg-inv2 on, and n3b is held only by the weak keeper.
A clock edge coupled into any of them pushes it past the rails, so the router keeps qb and qs of
both latches off the tracks beside every clock net and off the clock nets' tracks on the other
layer, and n3b likewise from cb3, its largest neighbour. In the extracted cell each qb and qs net
has less than 2.2 fF to all the clock nets together, and the device-voltage bench (``python -m
study.soa``) gives 1.538 V at tt and 1.376 V at ss (2026-12-21), across the slave keeper's long
PMOS, between s_n3b and the keeper's inner node.

On 2026-12-21 the cell passed signoff's drc, lvs, lef and abutment checks (``signoff run
--only drc,lvs,lef,abutment`` on a configuration that listed it with sfg_tap_1 and sfg_inv_1,
before it joined the library), with CLK, D, RESET_B and Q as Metal1 pins in its LEF.

