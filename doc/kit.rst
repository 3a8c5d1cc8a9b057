Comparison with the kit latch
=============================

sfg_dlhq_1 is compared with sg13g2_dlhq_1, the kit's latch of the same function. Both cells are
extracted by ``signoff extract`` and characterised by the same benches of ``char/``, so that every
ratio is taken between two cells simulated the same way and never against the kit's Liberty. The
kit bench (``python -m study.kit``) reads the figures that ``char.run`` recorded for each cell at
the bench's corner and the two LEF areas, and prints the raw figures of both cells and each ratio,
ours over the kit's.

Each record of ``char.run`` carries the SHA-256 of the cell's ``.subckt`` block as it was
characterised, and the corner it was made at. The bench is given both cells by signoff, and it
fails when either record is missing, incomplete, of another corner or of another netlist than the
one signoff hands it. A figure that is missing or not a finite number stops the bench, so that no
ratio stands in for it.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - How it is taken for each cell
   * - worst setup time
     - the greatest value of the setup table of D against the falling GATE, over both D edges and
       the 3 x 3 slews of 30, 100 and 300 ps
   * - least GATE pulse
     - the greatest value of the minimum pulse width table over its three slews. At each slew the
       pulse must write either level
   * - pin capacitance
     - for D and for GATE, the larger of the rise and fall capacitance. The ratio is the larger of
       the D ratio and the GATE ratio
   * - GATE to Q, D to Q
     - the slower of the rising and falling Q at 100 ps input slew (20 to 80%) and 10 fF
   * - energy per GATE cycle
     - one cycle in which D toggles while the latch is closed, GATE opens it and Q follows, and
       GATE closes it, at 100 ps and 10 fF, less the load's own CV2/2. It is half the sum of the
       GATE to Q rise and fall energies and the quiet D rise and fall energies, plus one quiet
       GATE fall
   * - leakage
     - each of the four stored states with GATE low. The ratio is the largest of the four
   * - area
     - ours from ``lef/sfg_dlhq_1.lef``, the kit's from its standard cell LEF

Results: second version
-----------------------

The figures below come from ``make`` and ``signoff sim signoff/sfg.toml kit --corner tt`` and
``--corner ss`` on 2026-12-22, on the second version of sfg_dlhq_1 with its late clock's long
NMOS always on and cg-inv2's hold devices between its qb and late devices (76 devices). The first
version's figures follow in the next section for comparison.

char/'s setup and pulse-width searches watch Q 6 ns after the last edge. With the 3.5 ns that they
watched before, the ss setup came to 763.4 ps and the ss pulse to 753.8 ps: with D rising 680 ps
ahead of the GATE fall at ss, Q took the new level through TG3 and turned back 3.81 ns after the
fall, when the late clock closed and cg-inv2 drove qs from the old qb
(``tests/test_dlhq_long_runs.py`` holds the table at one point against a 12 ns run). The tt figures
did not change.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 9 10 10 9 9

   * - Figure
     - tt ours
     - tt kit
     - tt ratio
     - ss ours
     - ss kit
     - ss ratio
     - Row
   * - worst setup time (ps)
     - 567.9
     - 174.4
     - 3.26
     - 824.2
     - 247.8
     - 3.33
     - at most 3.0
   * - least GATE pulse (ps)
     - 525.7
     - 331.3
     - 1.59
     - 767.3
     - 361.2
     - 2.12
     - at most 3.0
   * - D capacitance (fF)
     - 16.45
     - 2.68
     -
     - 16.22
     - 2.60
     -
     -
   * - GATE capacitance (fF)
     - 32.26
     - 2.91
     - 11.10
     - 31.91
     - 2.80
     - 11.38
     - at most 3.0 (larger pin)
   * - GATE to Q, Q rising (ps)
     - 213.9
     - 220.9
     -
     - 336.7
     - 333.7
     -
     -
   * - GATE to Q, Q falling (ps)
     - 289.6
     - 231.3
     -
     - 454.2
     - 352.5
     -
     -
   * - GATE to Q, slower (ps)
     - 289.6
     - 231.3
     - 1.25
     - 454.2
     - 352.5
     - 1.29
     - at most 1.5
   * - D to Q, Q rising (ps)
     - 220.1
     - 236.8
     -
     - 345.0
     - 358.5
     -
     -
   * - D to Q, Q falling (ps)
     - 223.9
     - 211.9
     -
     - 340.9
     - 322.1
     -
     -
   * - D to Q, slower (ps)
     - 223.9
     - 236.8
     - 0.95
     - 345.0
     - 358.5
     - 0.96
     - at most 1.2
   * - energy per GATE cycle (fJ)
     - 311.3
     - 37.2
     - 8.36
     - 251.6
     - 30.2
     - 8.33
     -
   * - leakage, D = 0, Q = 0 (nW)
     - 1.385
     - 0.321
     - 4.32
     - 2.816
     - 1.628
     - 1.73
     -
   * - leakage, D = 0, Q = 1 (nW)
     - 1.691
     - 0.304
     - 5.55
     - 4.088
     - 1.370
     - 2.98
     -
   * - leakage, D = 1, Q = 0 (nW)
     - 1.629
     - 0.383
     - 4.25
     - 4.748
     - 2.103
     - 2.26
     -
   * - leakage, D = 1, Q = 1 (nW)
     - 1.630
     - 0.315
     - 5.17
     - 4.152
     - 1.544
     - 2.69
     -
   * - area (um2)
     - 246.8
     - 30.8
     - 8.00
     - 246.8
     - 30.8
     - 8.00
     - goal at most 5.0

Of the five locked rows, the least GATE pulse, GATE to Q and D to Q are met at both corners.
The setup time misses its row by 9% at tt and 11% at ss, and the pin capacitance by a factor of
almost 4; both stay in ``signoff/pending`` with these figures, as does the area goal.

Against the first version, the setup time fell from 7.1 to 3.3 times the kit's at tt and from 7.4
to 3.3 at ss, and the least GATE pulse from 3.7 to 1.6 and from 5.2 to 2.1: the late clock is one
slow stage and two inverters instead of a chain of series stacks, and the keeper no longer fights
cg-inv1 on a write. GATE to Q went from 1.48 and 1.56 to 1.25 and 1.29, because cg-inv2 is now
off from the moment GATE rises. With cg-inv2 on the late clock alone, it fought TG3 until the late
clock rose, 0.5 to 0.9 ns after GATE at tt, and GATE to Q was 2.8 times the kit's at tt and 3.8 at
ss (the same bench on that layout, 2026-12-20).

The GATE capacitance rose from 25.4 to 32.3 fF at tt. GATE now also drives the inverter that
starts the late clock and a device of cg-inv2, and its Metal2 spine runs from the late clock at
the left end to CE_B and CE_C at the right end of a cell 48.96 um wide. The width is the first
version's: the 76 devices are drawn at the row compiler's slot pitch with five tie bars, so the
area is still 8.0 times the kit latch's. The target of three times the kit's pin load needs
the branches' fronts, the resilient cell and the late clock side by side, so that the spines
span a few microns, and fewer devices on GATE.

Results: first version
----------------------

The figures below come from ``make`` and ``signoff sim signoff/sfg.toml kit`` on 2026-12-20, on
the first version of sfg_dlhq_1 (commit 4e8a118 with the bench). ``make`` extracts both latches
with ``signoff extract`` and characterises sg13g2_dlhq_1 with ``python -m char.run --cell
sg13g2_dlhq_1``, into ``build/kit``, beside the library's own characterisation in ``build/char``.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 9 10 10 9 9

   * - Figure
     - tt ours
     - tt kit
     - tt ratio
     - ss ours
     - ss kit
     - ss ratio
     - Row
   * - worst setup time (ps)
     - 1230.8
     - 174.4
     - 7.06
     - 1834.7
     - 247.8
     - 7.40
     - at most 3.0
   * - least GATE pulse (ps)
     - 1219.0
     - 331.3
     - 3.68
     - 1871.7
     - 361.2
     - 5.18
     - at most 3.0
   * - D capacitance (fF)
     - 17.84
     - 2.68
     - 6.65
     - 17.66
     - 2.60
     - 6.81
     -
   * - GATE capacitance (fF)
     - 25.40
     - 2.91
     - 8.74
     - 25.12
     - 2.80
     - 8.96
     - at most 3.0 (larger pin)
   * - GATE to Q, Q rising (ps)
     - 342.2
     - 221.0
     -
     - 549.3
     - 333.8
     -
     -
   * - GATE to Q, Q falling (ps)
     - 317.8
     - 231.4
     -
     - 502.7
     - 352.7
     -
     -
   * - GATE to Q, slower (ps)
     - 342.2
     - 231.4
     - 1.48
     - 549.3
     - 352.7
     - 1.56
     - at most 1.5
   * - D to Q, Q rising (ps)
     - 247.4
     - 236.8
     -
     - 392.7
     - 358.5
     -
     -
   * - D to Q, Q falling (ps)
     - 251.3
     - 211.9
     -
     - 389.6
     - 322.1
     -
     -
   * - D to Q, slower (ps)
     - 251.3
     - 236.8
     - 1.06
     - 392.7
     - 358.5
     - 1.10
     - at most 1.2
   * - energy per GATE cycle (fJ)
     - 288.4
     - 37.2
     - 7.75
     - 232.2
     - 30.2
     - 7.70
     -
   * - leakage, D = 0, Q = 0 (nW)
     - 0.818
     - 0.321
     - 2.55
     - 3.926
     - 1.628
     - 2.41
     -
   * - leakage, D = 0, Q = 1 (nW)
     - 1.016
     - 0.304
     - 3.34
     - 4.158
     - 1.370
     - 3.03
     -
   * - leakage, D = 1, Q = 0 (nW)
     - 1.061
     - 0.383
     - 2.77
     - 5.858
     - 2.103
     - 2.79
     -
   * - leakage, D = 1, Q = 1 (nW)
     - 0.956
     - 0.315
     - 3.03
     - 4.222
     - 1.544
     - 2.73
     -
   * - area (um2)
     - 246.76
     - 30.84
     - 8.00
     - 246.76
     - 30.84
     - 8.00
     - goal at most 5.0

The bench prints the ratio rows as ``dlhq_setup_ratio``, ``dlhq_min_pulse_ratio``,
``dlhq_pin_cap_ratio``, ``dlhq_gq_ratio``, ``dlhq_dq_ratio``, ``dlhq_energy_ratio``,
``dlhq_leakage_ratio`` and ``dlhq_area_ratio``. Of the five locked rows only D to Q is met. GATE to
Q meets its row at tt and misses it at ss.

The energy runs of ``char/`` last 5 ns after each edge and fail where the supply still gives more
than 0.2 uA at their end, because the first version's late clock still switches 4.5 ns after GATE
falls at ss. With runs of 2 ns our latch's GATE cycle came to 145 fJ at ss, 37% short of a
simulation of whole cycles. ``tests/test_kit.py`` now holds the energy of a GATE cycle from the
tables within 10% of the supply's charge over two whole cycles (GATE edges 10 ns apart), for both
latches at both corners. signoff's own energy comparison still runs about 2 ns after an edge, so
it gives our latch 76 fJ for a quiet GATE edge pair at ss against the tables' 114 fJ; that item
stands in ``signoff/pending`` as a tool row, with the test above in its place.

Where our latch loses
---------------------

The losses are the ones that the architecture's Capture and Cost subsections (The hardened
latch) trace to the first version. In that version cg-inv1 closes late through a chain of
four-device series stacks driven from the GATE pin, and the weak keeper from qb to n3b fights
cg-inv1 on every write, so n3b and then qb follow D slowly. A D edge close to the GATE fall lets
Q move through TG3 and then turn back when cg-inv2 takes over from the stale qb, which the setup
search counts as a failure. The architecture gives these as the causes of the long setup time
and GATE pulse, here 7 times and 3.7 to 5.2 times the kit's. The same chain and the Metal2 spines
that run the full width of the cell load D and GATE with 18 and 25 fF, against under 3 fF on the
kit latch. GATE to Q passes the branch-3 clock
buffer, TG3 and the output stage, and comes to 1.5 times the kit's, while D to Q is within 10% of
it.

The energy of a GATE cycle is 7.7 to 7.8 times the kit's, with 78 devices against 18. At 100 ps a quiet
GATE edge, which moves no output, costs our latch 59 to 72 fJ at tt and the kit latch about
10 fJ, so much of the energy is spent on every GATE edge whether Q moves or not. Leakage is 2.4
to 3.3 times the kit's, less than the device count alone would suggest.

The second version takes its late clock from the branch-3 buffer and replaces the keeper with an
inverting C-element that never drives against a write, which is meant to bring the setup, the
pulse and the GATE load down. The area goal of 5.0 needs fewer devices as well as the kit's
density, as the Cost subsection explains.

The least GATE pulse and the copies
-----------------------------------

The pulse-width search of ``char/`` judges Q only, while the row asks for the least pulse that
writes every copy of the state. We simulated the extracted sfg_dlhq_1 with the search's own
stimulus at the published width, for each slew and each written level, at tt and ss, and read
n1, n1a, n2, n2a, n3, n3b, qb and qs 1 ns and 20 ns after the last edge. At every published width
every node had taken the new level 20 ns after the edge. At ss, with a 0 written, qs and qb were
still 11 to 16% of the supply from their rails 1 ns after the edge, where the search judges Q,
and Q itself was already right.

In hold, cg-inv2 drives qs from qb, and C3 turns qb over only when n1a, n2a and n3b all carry the
new level, so Q can hold a new level only after every copy has it. Shorter pulses at the 100 ps
slew agreed. A written 0 still reached every node within 20 ns at 0.51 ns at tt and 0.67 ns at
ss, and a written 1 at 0.31 ns at tt and 0.47 ns at ss, but Q was then still wrong 1 ns after
the edge, so the search rejects these pulses. At 0.31 ns at tt a written 0 reached n1, n2, n3,
n1a and n2a while n3b, qb, qs and Q kept the old level 20 ns later. Judging Q is therefore not
too short for this latch, and its published width is longer than the least pulse that writes
every copy.

Against the kit's Liberty
-------------------------

The kit latch as our benches see it is held against the kit's own Liberty at 100 ps slews by
``tests/test_kit.py``. With the figures above, our setup times were 1 to 14% shorter than the
Liberty's, GATE to Q at 10 fF 4 to 7% slower, and the D capacitance 16 to 24% larger, at both
corners. For this latch the kit's Liberty is therefore not about 17% slower than our benches,
as the architecture's comparison with the kit states for the kit's cells. The tests keep each
figure between 0.7 and 1.4 times the Liberty's. They also require the rising Q to be the slower
at 100 fF, by about 10% in both, and the rising D's setup is about three times the falling D's,
so a swapped edge fails too.

The flip-flop against sg13g2_dfrbp_1
------------------------------------

sfg_dfrbq_1 has no Liberty yet (``doc/ci.rst``), so the kit bench does not compare it, and no row
that compares the two flip-flops has a figure from it. The built flip-flop misses the CLK to Q
rows against sg13g2_dfrbp_1 (dfrbq_cq_vs_kit, dfrbq_cq_vs_kit_max) and the match of its own rise
and fall (dfrbq_cq_match) after extraction, by more than the layout before its late-clock and
routing repair did. It also misses the setup, pin capacitance and clock energy rows by far:
CLK drives 23 gates in its extracted netlist, and its wiring alone carries 77.6 fF
(``signoff extract``, 2026-12-22). The flip-flop is 638.67 um2, 12.1 times sg13g2_dfrbp_1's
52.62 um2 (the goal is 6.0). The kit cell was characterised by ``char.run`` at tt from its
extracted netlist, in 16.1 core-minutes of ngspice on two workers; its CLK and D capacitances
there are 3.3 and 1.8 fF.
