Upset study
===========

The upset bench (``study/upset.py``, the bench ``upset`` of ``signoff/sfg.toml``) strikes the
extracted latch in hold and reports the least charge that upsets it. signoff runs it at tt and ss
on the netlists of ``signoff extract``, both sfg_dlhq_1 and the kit's sg13g2_dlhq_1, which is
struck at its two storage nodes as the unhardened reference.

How the bench strikes
---------------------

A strike is a double-exponential current with a rise time constant of 0.1 ps and a fall time
constant of 3 ps, as in the self-recoverability simulations of the DURI-FF paper
(Dual-Interlocked-Storage-Cell-Based Double-Node-Upset Self-Recoverable Flip-Flop Design for
Safety-Critical Applications, Section II). ngspice gets it as a PWL of 14 points sampled from the
double exponential and scaled so that its trapezoids hold exactly the charge. Every sample is a
breakpoint, so the solver steps on each corner of the pulse. Each run integrates the current
through a 0 V source in series with the strike and fails if that differs from the nominal charge
by more than 1%. A plain ``EXP`` source at the run's own step would under-deliver the 3 ps pulse.

The sense of a strike follows the junction that collects the charge. An n+ drain pulls its node
down and a p+ drain pulls it up. A net with both kinds of diffusion is struck against the level it
holds, and a net with one kind only (the middle node of an NMOS or PMOS stack) gets only the pulse
that its junction collects. The bench reads the kinds from the device lines of the extracted
netlist, and the level of every net from a first run that strikes nothing.

Each ngspice process serves one corner and one stored value, and its transient is cut into slots.
A slot writes the latch with GATE high, closes it with D moving to the other level 0.5 ns later,
waits for the late cg-inv1 clock to settle, strikes, and judges some ns later. The next slot writes
the latch again, so every strike starts from the same hold state. If any storage node or Q is
more than 10% of VDD from its rail just before its strike, the latch has not held its state and
the strike counts as an upset whatever its charge, so such a latch reads 0 fC. For the second version of
sfg_dlhq_1 the slot is 10.7 ns: GATE high for 1.0 ns (the least GATE pulse is 0.75 ns at ss),
the strike 4.5 ns after the GATE fall (the late clock closes about 3.3 ns after it at ss), and
the judgement 5 ns after the strike. For the first version it was 13.7 ns (2.5 ns, 6 ns and 5 ns,
for its 1.9 ns pulse and its slower late clock). The kit latch uses slots of 1 ns, 2 ns and 3 ns.

For the second version the bench also strikes n1 and n3 alone inside the late-clock window, 0.6 ns
after the GATE fall, and watches 6 ns, past the late close (finding 16 of doc/design_review.rst).
While g3a is high, n1 and n3 are a plain cross-coupled pair that decides every copy. Their least
charge is printed as ``dlhq_window_qcrit_fc`` for the record; no row gates it, and the weakness is
on the pending list. 0.6 ns is the earliest strike at which qb and qs, kicked by the GATE fall,
are back within 10% of their rails at ss, so that no window strike counts as an upset before it
lands.

Every internal net (every net with a diffusion that is no pin, 43 in the first version and 42 in
the second) is struck
alone at 100 fC first. A net that holds there is done. One that upsets goes down the ladder 50,
20, 10, 5, 2 and 1 fC until a charge holds, and the bracket is then halved to 1 fC. The figure of
a net is the highest charge that held below the least that upset, so a net that is upset by 100 fC
but not by 99 fC reads 99 fC, and one that no charge of the ladder upsets reads 100 fC ("none" in
the tables). A single strike upsets the latch if Q is wrong at the judgement or if any storage node
(n1, n1a, n1b, n2, n2a, n2b, n3, n3b, qb, qs in the first version; n1a and n2a are gone from
the second) is not back within 10% of its rail. A pair is struck
with the same charge on both nodes at once and upsets the latch only if Q is wrong, since the paper
claims tolerance and not recovery for pairs. The pairs are the paper's key pairs <n1, qs>,
<n3, qs>, <qb, qs>, <n1, qb>, <n3, qb> and <n1, n2>, with <n1, n3>, <n2, n3>, <n1, n3b> and
<n3b, qs>. The pair <n3b, qb>, which the paper admits is unprotected, is struck and reported as
``dlhq_n3b_qb_qcrit_fc`` and gates nothing.

After the pair <n1, n2> at 100 fC, one more run per stored value watches Q for 20 us, since the
resilient cell then holds the new value while n3b and qb keep the old one. That run steps at most
10 ns; where ngspice stops on Q's fast flip with a time step too small, it runs once more at 5 ns,
and a second stop fails the bench.

The bench prints these figures.

==========================  ===============================================  ==============
Figure                      Meaning                                          Row
==========================  ===============================================  ==============
``dlhq_snu_qcrit_fc``       least over every net struck alone, both values   dlhq_snu
``dlhq_qs_qcrit_fc``        qs struck alone                                  dlhq_qs_snu
``dlhq_dnu_qcrit_fc``       least over the pairs above                       dlhq_dnu
``dlhq_n3b_qb_qcrit_fc``    the unprotected pair                             none
``dlhq_n1_n2_safe_us``      how long Q stays right after <n1, n2>, at most   dlhq_n1_n2_safe
                            the 20 us that are watched                       (stretch)
``kit_dlhq_qcrit_fc``       sg13g2_dlhq_1, least over qint and qint_b        none
``dlhq_window_qcrit_fc``    n1 and n3 struck 0.6 ns after the GATE fall      none
==========================  ===============================================  ==============

The bench's tests check the pulse's charge against the double exponential's area worked out by
hand, the sense rule on a net with both junctions and on NMOS-only and PMOS-only stack nodes, the
ladder and bisection on a net that is upset just under 100 fC and one that holds, and the strict
reading of what ngspice prints. One critical charge, that of qint in sg13g2_dlhq_1 at tt storing 1,
is checked against ngspice's own ``EXP`` source at a 0.2 ps step: the ``EXP`` strike must hold two
thirds of the bench's figure and be upset by half again the least charge that upset.

First version of sfg_dlhq_1
---------------------------

The figures below come from ``signoff sim signoff/sfg.toml upset`` on 2026-12-20, on the first
version of the layout (commit 3691e12 with the bench). The table gives the highest charge in fC
that held, with the nodes that were off their rails at the least charge that upset, or "none" where
100 fC did not upset the latch.

==========================  =========  =========  ==========================================
Figure                      tt         ss         Set by
==========================  =========  =========  ==========================================
``dlhq_snu_qcrit_fc``       45 fC      37 fC      qb storing 0
``dlhq_qs_qcrit_fc``        100 fC     100 fC     none up to 100 fC
``dlhq_dnu_qcrit_fc``       32 fC      27 fC      <n1, qb> storing 0
``dlhq_n3b_qb_qcrit_fc``    28 fC      23 fC      <n3b, qb>, storing 0 at tt and 1 at ss
``dlhq_n1_n2_safe_us``      20 us      20 us      Q still right at the end of the watch
``kit_dlhq_qcrit_fc``       6 fC       5 fC       qint storing 1
==========================  =========  =========  ==========================================

.. include:: upset_latch_v1.rst

Only qb, struck alone while the latch stores 0, upsets the first version among the single strikes.
The strike raises qb, the keeper from qb pulls n3b down before C3 has restored qb, and C3 then
floats with qb and n3b both wrong. That is the weakness the second version's keeper removes. The
pairs that fail all hold qb. <n1, qb> and <qb, qs> fail for the same reason as qb alone, and <n3,
qb> fails only near 100 fC. The hardened latch holds six to seven times the kit latch's critical
charge where it fails, and 100 fC on every other net.

The bench costs 1.04 s (tt) and 1.08 s (ss) of processor time for each struck slot, 184 slots per
corner, about 3.3 core-minutes per corner with the kit latch, on the development machine.

Node spacing
------------

Charge sharing strikes two nodes at once only where their diffusions lie close together, so the
spacing bench (``study/spacing.py``, the bench ``spacing``) measures, for each pair, the least
distance between the source and drain diffusions of the two nets in the layout. It extracts the
MOS devices and nets of the cell's GDS with klayout.db, matches them to the schematic so that every
net takes its schematic name, and takes the least edge-to-edge distance between the two nets'
diffusion shapes. Its names are checked against the netlist that signoff extracts, and a pair
whose net the match can't name fails the bench. The unprotected pair <n3b, qb> must be at least
2 um apart (row dlhq_spacing), with 5 um as the goal (dlhq_spacing_goal). Its tests measure two
nets drawn 1.99 um and 2.01 um apart, and on the latch it agrees with the diffusion boxes that the
row compiler places, pair for pair.

The distances below are those of the first version, from ``python -m study.spacing`` on
2026-12-20 (commit 4e8a118), beside the critical charges of the table above at ss, storing 0 and
storing 1.

=============  =============  ======================================
Pair           Distance (um)  Critical charge at ss (fC)
=============  =============  ======================================
<n3b, qb>      33.66          25 and 23 (unprotected, not gated)
<n1, qs>       18.25          none up to 100
<n3, qs>       12.64          none up to 100
<qb, qs>       5.26           45, and none up to 100
<n1, qb>       27.37          27 and 36
<n3, qb>       21.76          80, and none up to 100
<n1, n2>       9.70           none up to 100
<n1, n3>       5.12           none up to 100
<n2, n3>       4.09           none up to 100
<n1, n3b>      2.43           none up to 100
<n3b, qs>      24.54          none up to 100
=============  =============  ======================================

The first version places the n3b cluster and the qb cluster at the two ends of the cell, 33.7 um
apart. Its closest pairs (<n1, n3b>, <n2, n3>, <n1, n3>) are pairs that the latch tolerates.

Second version of sfg_dlhq_1
----------------------------

The figures below come from ``signoff sim signoff/sfg.toml upset`` on 2026-12-22 and ``signoff sim
signoff/sfg.toml spacing`` on 2026-12-20, on the second version of the layout (with the keeper as
an inverting C-element of n3 and qb, the bridged capture and the late clock through g3d, whose
long NMOS is always on since 2026-12-21, and cg-inv2's hold devices between its qb and late
devices since 2026-12-22). The table gives the highest charge in fC that held, or
100 fC where 100 fC did not upset the latch.

==========================  =========  =========  ==========================================
Figure                      tt         ss         Set by
==========================  =========  =========  ==========================================
``dlhq_snu_qcrit_fc``       100 fC     100 fC     none up to 100 fC, on all 43 nets
``dlhq_qs_qcrit_fc``        100 fC     100 fC     none up to 100 fC
``dlhq_dnu_qcrit_fc``       100 fC     100 fC     none up to 100 fC, on all ten pairs
``dlhq_n3b_qb_qcrit_fc``    16 fC      13 fC      <n3b, qb>, both stored values at tt and
                                                  storing 1 at ss (14 fC storing 0)
``dlhq_n1_n2_safe_us``      19.67 us   6.41 us    storing 1; storing 0, Q was right for the
                                                  20 us watched at tt and turned after
                                                  9.93 us at ss (the stretch row asks 1 us)
``kit_dlhq_qcrit_fc``       6 fC       5 fC       qint storing 1
``dlhq_window_qcrit_fc``    33 fC      30 fC      n1 0.6 ns after the GATE fall, storing 0
==========================  =========  =========  ==========================================

.. include:: upset_latch_v2.rst

No single strike and no key pair upsets the second version up to 100 fC, at tt and ss, storing 0
and storing 1. A strike on qb alone no longer reaches n3b, since the keeper drives n3b only while n3
and qb agree. The unprotected pair <n3b, qb> is upset by less charge than in the first version (16
and 13 fC against 28 and 23 fC); that change was measured and its cause has not been studied. The
paper admits this pair, and the spacing below is the design's answer to it. n1 and n3,
struck inside the late-clock window, turn every copy and Q at 30 to 55 fC, which is the weakness
that finding 16 of doc/design_review.rst names; it is on the pending list.

The fault cut_c3_feedback, redrawn for the second version, takes cg-inv2's output off qs. qs then
floats in hold, and the GATE fall lifts it to 1.37 V at tt before any strike, so every strike
counts as an upset and ``dlhq_qs_qcrit_fc`` reads 0 fC at tt and ss (``signoff run signoff/sfg.toml
--only faults``, 2026-12-20), which fails dlhq_qs_snu as the fault must.

The bench costs 1.03 s (tt) and 0.93 s (ss) of processor time for each struck slot, 179 slots at tt
and 181 at ss, about 3 core-minutes per corner with the kit latch, on the development machine.

The distances of the second version, from the same spacing run, beside the critical charges at ss:

=============  =============  ======================================
Pair           Distance (um)  Critical charge at ss (fC)
=============  =============  ======================================
<n3b, qb>      25.80          13 and 13 (unprotected, not gated)
<n1, qs>       5.66           none up to 100
<n3, qs>       24.65          none up to 100
<qb, qs>       8.50           none up to 100
<n1, qb>       2.35           none up to 100
<n3, qb>       15.66          none up to 100
<n1, n2>       5.96           none up to 100
<n1, n3>       1.46           none up to 100
<n2, n3>       8.11           none up to 100
<n1, n3b>      22.96          none up to 100
<n3b, qs>      16.61          none up to 100
=============  =============  ======================================

<n3b, qb> is 25.8 um apart, above the 2 um of dlhq_spacing and the 5 um goal. <n1, n3> at
1.46 um is the closest pair; it holds 100 fC in settled hold, but inside the late-clock window n1
and n3 are a cross-coupled pair, and a strike that reaches both at once there has not been run.
