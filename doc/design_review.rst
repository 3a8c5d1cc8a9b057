Design review
=============

The plan of the library was reviewed twice. The first review hunted ordinary operation, limits
and mode changes, and budgets, and its figures came from small ngspice runs on bare devices and
on reconstructions of the latch. The second review read the plan and the specification only, and
simulated nothing. This table keeps every finding that held for the plan, what we did about it,
and the check or run that covers it. Where the part is not built yet, the pending row that stands
for it is named (``signoff/pending``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In hold, n3b is held by charge only. Two off PMOS in series leak more than one off NMOS at
       ss and 125 C, so a stored 0 on n3b drifts past mid-rail in 10 to 20 us and C3 stops
       driving qb.
     - serious
     - A weak long-channel keeper from qb to n3b makes the hold state static. A DC retention
       bench holds every storage node within 10% of its rail at each corner, and strikes start
       from the hold state's operating point.
     - the keeper is in sfg_dlhq_1: in the first version from qb (0.30/1.0 um), in the second
       an inverting C-element of n3 and qb behind long devices (0.30 and 0.46 by 1.0 um) that the
       late clock turns on in hold. Row dlhq_retention, bench ``study/retention.py`` on the
       extracted netlist: the worst storage node is 0.0042% of VDD from its rail at ss in the
       first version and 0.0007% in the second (``signoff sim`` of the retention bench,
       2026-12-20). The fault drop_n3b_keeper (``tests/faults/drop_n3b_keeper.patch``), redrawn
       for the second version, must fail that row (``signoff run``). ``tests/test_retention.py``
       compares n3b's offset with the keeper's conductance against the leakage it beats, by
       hand. ``sfg:spec:dfrbq_retention`` stands until the flip-flop
   * - 2
     - All three slave write paths take master qs, so one strike on master qs near the falling
       edge closes every slave copy wrong, and the shared node slows CLK to Q.
     - serious
     - The slave's three paths come from master n1, n2 and qs, each through its own inverter.
       The flip-flop is struck at fixed times around both CLK edges.
     - the slave's branches 1 and 2 take filters of all three master copies and branch 3 an
       inverter of master qs (findings 21 and 34 below); ``tests/test_dfrbq_schematic.py``
       strikes master <n1, qs> 200 to 500 ps before the falling edge at 50 and 100 fC on the
       schematic at tt and ss, and Q stays right (pytest, 2026-12-21), and signoff's lvs holds the
       layout to that schematic (``signoff run`` on a clean clone, 2026-12-21). No extracted
       netlist is struck yet, and the extracted cell misses the CLK to Q rows against
       sg13g2_dfrbp_1 (``doc/kit.rst``), so pending rows ``sfg:spec:dfrbq_snu`` and
       ``sfg:spec:dfrbq_cq_match`` stand
   * - 3
     - One enable or scan mux ahead of the master rejoins the copies, and one select net that
       glitches near the edge selects SI for every copy.
     - serious
     - A mux and a select buffer per branch, and branch k recirculates slave copy k.
     - pending rows ``sfg:spec:edfrbq_snu`` and ``sfg:spec:sdfrbq_snu`` (DE and SE at both
       levels)
   * - 4
     - One reset branch net that forces n3, n3b, qb and qs leaves n3b and qb both wrong, the
       unprotected pair.
     - serious
     - No branch net reaches both n3b and qb, and every per-branch clock, reset, set, enable and
       select net is struck alone in the single-node rows.
     - in sfg_dfrbq_1 each branch has its own reset pair, and ``study/branches.py`` finds no net
       of the schematic that reaches both n3b and qb of a latch, and fails on a hand-made
       netlist that breaks that rule (``tests/test_dfrbq_schematic.py``, pytest, 2026-12-21);
       signoff's lvs holds the layout to that schematic. The strikes on every reset net are the
       flip-flops' snu rows, which stand pending
   * - 5
     - If D changes between the closing of TG1 and TG2 and the closing of cg-inv1, the resilient
       cell and n3b hold different values and qb is left undriven. A RESET_B or SET_B release
       near the edge splits the copies the same way.
     - serious
     - The branch-3 clock closes cg-inv1 later than TG1 and TG2 by more than the CE_A plus
       cg-inv1 delay at every corner. A bench sweeps D, RESET_B and SET_B across the edge in 5 ps
       steps and counts the steps after which the copies disagree.
     - in the first version cg-inv1's clock had a slow-rise and a slow-fall stage of four devices
       in series, and row dlhq_edge (bench ``study/edge.py`` on the extracted netlist, ``signoff
       run`` on 2026-12-20) found 6 (tt) and 13 (ss) D-edge steps after which the copies disagree
       5 ns after the GATE fall. In the second version cg-inv1 closes 1.87 ns (tt) after the GATE
       fall through the late clock g3d, and the same bench finds 0 steps at tt and 2 at ss
       (``signoff sim signoff/sfg.toml edge``, 2026-12-20), so the row is a listed miss
       (``sfg:spec:dlhq_edge``, ``plan:weakness:dlhq_edge_window``). For sfg_dfrbq_1 the edge
       bench sweeps D and the RESET_B release across both CLK edges; on the schematic it found 0
       steps at tt and ss (``python -m study.edge --cell sfg_dfrbq_1 --netlist
       cells/sfg_dfrbq_1.spice``, 2026-12-21, ``doc/flipflop.rst``). It has not run on the
       extracted cell, so ``sfg:spec:dfrbq_edge`` stands, and SET_B waits for sfg_dfsbq_1
   * - 6
     - Forty constraint tables over five sequential cells and two corners by plain bisection are
       2 to 7 core-hours, past CI's time on 2 cores.
     - serious
     - The budget is in core-minutes for 2 cores. One ngspice process serves a table, bisection
       starts from the neighbouring point and stops at a fixed count, and every step of CI is
       measured.
     - ``doc/ci.rst``: characterisation of the library with the latch measured at 15 core-minutes
       on 8 workers and 13 to 16 on 2
   * - 7
     - Bisection over every net, value, corner and pair, plus the fault's replay, is about 98
       core-minutes.
     - serious
     - A ladder of charges with bisection only where a charge upsets, short windows from the
       hold state, and a row of its own (qs alone) for the fault.
     - the upset bench ``study/upset.py`` strikes every net at 100 fC first and goes down the
       ladder only where that upsets. On the first version it took 184 slots and about 3.3
       core-minutes per corner, 1.04 s (tt) and 1.08 s (ss) per struck slot (``signoff sim
       signoff/sfg.toml upset``, 2026-12-20, ``doc/upset.rst``). The fault cut_c3_feedback
       (``tests/faults/cut_c3_feedback.patch``) replays the row dlhq_qs_snu alone, which the clean
       latch meets at 100 fC at both corners. The measured cost is in ``doc/ci.rst``
   * - 8
     - Closed ptap and ntap rings around each cluster stop every gate from crossing, and leave
       three Metal1 tracks for the nets that must pass a cluster.
     - serious
     - A cluster's ring is the two rail tie strips plus tie bars at its ends, so poly crosses
       inside the ring as in any cell. Metal2 inside a cell stays in one stated OBS band.
     - sfg_dlhq_1 is clean in signoff's drc, lvs and abutment checks and routes in the block
       (``make test`` on 2026-12-20); its Metal2 band is stated in ``doc/template.rst``
   * - 9
     - With NWell ending at 5.35 um, the ntap strip has 0.16 um of NWell around it against the
       0.24 um of NW.e.
     - serious
     - NWell to 5.43 um. The template's numbers are held against the rule table in
       ``sfg/template.py`` and confirmed by the kit's deck on every cell and abutted pair.
     - signoff's drc and abutment checks on every cell, pair and flip, in ``make test``, and
       ``tests/test_template.py`` (a case just past NW.e)
   * - 10
     - With tapless logic cells and taps every 30 um, a cell near a row start is 28 um from a
       tie (LU.a, LU.b), and NWell flush with the cell sides breaks NW.c at a row end.
     - serious
     - Every cell ties its wells under its rails, NWell runs 0.24 um past the cell sides, and
       sfg_tap_1 is the end cap.
     - signoff's drc check, which places each row cell between end caps, the abutment check,
       and the routed check on ``flow/block``, whose every row starts and ends with an inverter
       beside the end caps (``make test`` on 2026-12-20: DRC clean, LVS matched)

Second review
-------------

The second review's three cases concern the flip-flops, which were not built then, so none could
be simulated. Each held when read against the plan. The rule that answers it is written below as
part of the flip-flop's description, and the case stands on the pending list until the
flip-flop's benches run on its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 20

   * - #
     - Failing case
     - Rule for the flip-flops
     - Pending row
   * - 1
     - With CLK high, a tolerated pair strike on master <n1, n2> (or <n1, n3>, <n2, n3>) flips the
       master's resilient cell for good. The transparent slave copies the wrong n1 and n2, while
       its qs still follows the right master qs, so Q is right at the end of a few-ns window. At
       the next falling CLK edge cg-inv2 drives slave qs from the wrong qb, and Q flips.
     - No master pair that the latch tolerates may reach two slave copies. Slave n1 and n2 are
       written through filters that need two master copies to agree (for example inverting
       C-elements of master n1 with qs and of master n2 with qs). Each master pair strike is
       judged after the next falling CLK edge, not at the end of a fixed window.
     - ``review:second:1``
   * - 2
     - Slave TG3 shares the late branch-3 clock with cg-inv1, so it stays open after slave TG1 and
       TG2 close, while master TG3 opens after one buffer. New D passes master TG3 and the open
       slave TG3, and Q pulses at the falling CLK edge before cg-inv2 pulls it back.
     - Master TG3 opens only after slave TG3 has closed, at every corner. The edge bench fails on
       any transition of Q at a falling CLK edge, besides copies that disagree.
     - ``review:second:2``. In sfg_dfrbq_1 slave TG3 takes CLK, cb3 and se, never a late
       clock, and master TG3 opens through ck3, c3 and c3m and only while CLK is low. On the
       schematic the edge bench's falling-edge sweeps moved Q by at most 0.07% (tt) and 0.09%
       (ss) of VDD (2026-12-21, ``doc/flipflop.rst``), and ``tests/test_dfrbq_schematic.py``
       holds Q still through every falling edge of its function runs at tt and ss; the extracted
       cell is not run yet
   * - 3
     - Edge strikes were planned on master-to-slave nets only. A strike on di1 that holds it
       past the rising edge, with D changing at the published setup time, leaves master n1 old
       while n2 is new. CE_A keeps n3 old, and after closing CE_C writes n2 back, so two old
       copies outvote the new one.
     - Every internal net of a flip-flop is struck at the five times around both CLK edges,
       with D changing at the published setup time. The published setup time is lengthened, or
       the write hardened, until 100 fC passes.
     - ``review:second:3``

Review of the second-version plan
---------------------------------

The plan was reviewed a third time after the first version of sfg_dlhq_1 was built and measured,
by a reviewer who read the requirements and the revised plan and simulated nothing. Its five
findings are numbered after the first review's ten.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A D edge that splits the copies and settles to the new value after cg-inv1 has closed
       leaves the state of a pair strike on <n1, n2>, which no hold-mode circuit may finish.
     - serious
     - Strong regeneration for a short window after the closing edge, and cg-inv1 closing after
       the slowest settle that the D sweep finds, reported as a settle margin.
     - the second version bridges CE_A and CE_B while the late clock is high, so n1 and n3 are a
       cross-coupled pair in the window. The edge bench bisects each split boundary ten times
       and reports the settle margin (``signoff sim signoff/sfg.toml edge``, 2026-12-20): -2557 ps
       at tt, where n3 and n3b settle 4.4 ns after the GATE fall and cg-inv1 closes at 1.87 ns,
       and no figure at ss, where 5 and 6 of the 10 bisection runs are still off their rails 5 ns
       after the GATE fall. The regeneration time constant that the bench's settle times give at
       ss (272 and 433 ps) is held against 433 ps worked out by hand from the transconductance of
       CE_A and CE_B and the extracted capacitance of n1 and n3 (``tests/test_regeneration.py``).
       The finding is not fixed: pending rows ``sfg:spec:dlhq_settle_margin``,
       ``sfg:spec:dlhq_edge`` and ``plan:weakness:dlhq_edge_window``
   * - 12
     - The enable cell recirculating raw slave copies lets a slave <n1, n2> strike with DE = 0
       write every master copy wrong.
     - serious
     - Recirculation through the same filters as the forward path, and that pair as a row of the
       enable cell.
     - pending row ``plan:cell:sfg_edfrbq_1``
   * - 13
     - Striking by stored value puts a pull-down into a PMOS stack's middle node at VDD, which no
       junction collects and no model covers.
     - serious
     - The sense follows the junction: n+ drains pull down, p+ drains pull up, a net with both is
       struck against its level, and a stack node only by the pulse its junction collects.
     - the upset bench reads each net's junctions from the extracted netlist
       (``study.upset.junctions`` and ``sense``), with tests on a net with both junctions and on
       NMOS-only and PMOS-only stack nodes (``tests/test_upset.py``). In the run of
       ``doc/upset.rst`` (2026-12-20) the first version's 20 stack nodes were each struck only
       by their own junction's pulse, and none upset the latch at 100 fC; in the run of the
       second version (``signoff sim`` of the upset bench, 2026-12-20) none of its 42 internal
       nets, stack nodes included, upset it at 100 fC at tt or ss
   * - 14
     - Striking every net of every flip-flop at five times around two edges overruns CI.
     - serious
     - In CI every net is struck in hold and only the write nets around the edges, with the cost
       of one struck cycle measured on the latch first.
     - the cost of one struck slot of the first version, 1.04 s (tt) and 1.08 s (ss) of
       processor time with 13.7 ns slots, is in ``doc/ci.rst`` (``signoff sim`` of the upset
       bench, 2026-12-20). The flip-flop's strikes are planned from it
       (``plan:study:upset``)
   * - 15
     - The area goals need fewer devices than the stage table gives.
     - serious
     - A width budget with fewer devices and the kit's density. A goal that the layout misses
       stays pending with its figure.
     - the second version has 74 devices against the first's 78 and is as wide, 102 sites
       against the 63 of the budget: 246.76 um2, 8.0 times sg13g2_dlhq_1 (``make`` and the kit
       bench, 2026-12-20). Pending rows ``sfg:goals:dlhq_area_x_kit`` and
       ``sfg:goals:dfrbq_area_x_kit``

Review of the second-version latch
----------------------------------

Before the second version was laid out, a fourth reviewer who had no part in the design got the
requirements (the issue, "The hardened latch" of the architecture, findings 11, 13 and 15) and
the revised design, and hunted faults with its own ngspice benches on the hand-written schematic
(no wiring capacitance, 10 fF on Q, 100 ps slews, double-exponential strikes with the sense of
the junction), stopping at five. The design changed while it worked: it was briefed on a version
of 68 devices whose keeper had its long devices at the rails, and it reran findings 16 to 18 on
a version of 66 devices. The figures below are its own, from those schematics; the column
"Covered by" names our runs on the extracted layout of the version that was built (74
devices). It has the keeper's long devices next to n3b (finding 18's fix), a late clock of one
slow stage and two inverters whose long gate hangs on an inverter of GATE of its own, and
cg-inv2 behind two more devices on g3b and GATE, so that it is off from the moment GATE rises.
The last two came after the review: on the extracted layout, the long gate on g3b and cg-inv2
fighting TG3 until the late clock rose made GATE to Q 2.8 times the kit latch's at tt and 3.8
times at ss (kit bench, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - From the GATE fall to the late close (g3ab through mid-rail 1.55 to 1.61 ns after GATE at
       tt, 2.69 to 2.79 ns at ss), n1 and n3 are a plain cross-coupled pair through the bridged
       CE_A and CE_B, CE_C copies n1 to n2 and cg-inv1 is still open, so one node decides every
       copy. A strike 0.3 ns after the GATE fall flips every storage node and Q from 10.2 fC
       (tt) and 9.4 fC (ss) on n1 and 16.4 fC (tt) and 14.1 fC (ss) on n3; 10 ns after the edge
       both hold 100 fC.
     - serious
     - Proposed: a window no longer than the slowest settle time that the edge bench finds plus
       the margin, and regeneration through a vote of three copies rather than a two-node pair,
       which needs its own study. Not done in this version: the architecture sizes the late
       close to the slowest settle time at ss, and the edge bench finds settle times longer
       than the window already (``doc/upset.rst``).
     - the upset bench strikes n1 and n3 alone 0.6 ns after the GATE fall
       (``dlhq_window_qcrit_fc``, ``signoff sim`` of the upset bench, 2026-12-20): n1 holds
       30 fC at ss and 33 fC at tt, n3 47 and 52 fC, and above that every copy and Q flip.
       Pending row ``plan:weakness:dlhq_late_window``
   * - 17
     - g3a has no restoring driver once GATE has fallen (its PMOS is off and its NMOS is the slow
       pull-down), so a pull-down strike on g3a closes cg-inv1 at once, while the n3 to n3b to qb
       chain is still settling after a D edge inside the setup time. At tt, with D rising 250 ps
       before the GATE fall, 30 fC on g3a at GATE + 0 or + 50 ps leaves n1, n2 and n3 new and
       n3b, qb, qs and Q old, with n3b floating.
     - serious
     - Proposed: enable cg-inv1 through two parallel devices on two independent late nets, and
       size CE_A, cg-inv1 and C3 so that qb settles before the GATE fall at the published setup
       time. Not done in this version.
     - no run of ours yet; our published setup time (568 ps at tt, 823 ps at ss) is longer
       than the reviewer's 250 ps, and the case must be run there. Pending row
       ``plan:weakness:dlhq_late_clock_strike``
   * - 18
     - With the keeper's long devices at the rails, the pair <n3, qb> storing 0 upsets the latch
       from 32.8 fC at tt and 85.9 fC at ss: n3b is pulled to 0.5 V, n3 recovers and turns the
       keeper off, and n3b stays near 0.47 V, so C3 can't restore qb.
     - serious
     - The long devices next to n3b and the n3 devices at the rails (the reviewer's proposal,
       and the change that our pre-layout study had made after its own <n3, qb> run upset the
       latch at 19 fC).
     - the pair <n3, qb> in the upset bench on the extracted second version: none up to
       100 fC at either stored value, at tt and ss (``signoff sim`` of the upset bench,
       2026-12-20); row dlhq_dnu is met at 100 fC
   * - 19
     - cg-inv2 opens only at the late close, so qs is held by charge until then. A strike on qs
       0.3 ns after the GATE fall leaves Q wrong for 1.54 ns (tt) and 2.86 ns (ss), where the
       first version recovered in 0.2 to 0.3 ns; and a D edge in a band before the closing edge
       (160 to 200 ps rising at tt) passes TG3 to Q, while the resilient cell keeps the old
       value, so Q pulses for 1.3 to 3.1 ns.
     - minor
     - Proposed: drive cg-inv2 from the branch-3 clock once qb settles within the setup time,
       and make every setup and edge bench watch Q past the late close.
     - char/'s setup search judges Q 6 ns after the last edge, past the late close, so the
       published setup time (568 ps at tt, 823 ps at ss, ``make``, 2026-12-20) excludes the band.
       At 3.5 ns it had missed a turn of Q 3.81 ns after the GATE fall at ss;
       ``tests/test_dlhq_long_runs.py`` holds the table at one point against a 12 ns run. The edge
       bench judges 5 ns after the GATE fall, past the late close. Pending row
       ``plan:weakness:dlhq_qs_window``
   * - 20
     - Reasoned only: the flip-flop's master needs a late stage of its own, the master's window
       falls on the slave's capture, a clock phase shorter than the window never reaches the
       hardened hold, and with one clock pair per branch slave TG3 and master TG3 are switched by
       the same two nets, so both are open from the CLK fall until g3b rises.
     - serious
     - A late stage per latch in the flip-flop's budget, a short window, an extra inverter pair
       before master TG3, and flip-flop benches that strike the master up to its late close.
     - the schematic of sfg_dfrbq_1 gives each latch a late stage of its own and clocks master
       TG3 from c3 and c3m, one and two stages after cb3 (``doc/flipflop.rst``); the window on the
       slave's capture is finding 22 below. Pending row ``review:latch:20`` until sfg_dfrbq_1 is
       built and struck

Review of the flip-flop schematic
---------------------------------

Before any layout of sfg_dfrbq_1, a fifth reviewer who had no part in it got the requirements
(the issue, "Flip-flops" and "Studies" of the architecture, findings 2, 4, 5, 11 and 14, the
second review and the review of the second-version latch) and the hand-written schematic, and
hunted faults with its own ngspice runs on that schematic (no wiring capacitance, 10 fF on Q,
CLK at 10 ns with 50 ps ramps, the upset bench's own double-exponential pulse with the sense of
the junction), stopping at five. The figures in the second column are its own, on the schematic
as it was briefed. Findings 21, 23 and 25 led to a revised schematic (``doc/flipflop.rst``), and
the covering runs below are ours on that revision; the flip-flop has no layout yet, so no run on
an extracted netlist covers any of them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The pair <m_n1, m_qs>, struck while CLK is high shortly before it falls, flips Q: at tt
       100 fC at -300 ps and 50 fC at -200 ps with Q = 1, and 100 fC at -300 and -200 ps with
       Q = 0; at ss 100 fC at -300 ps and 50 fC at -500 ps with Q = 1. Filter 1 sees both its
       inputs wrong and pulls sdi1 to 0.2 VDD while sdi3 follows m_qs, so the slave enters its
       late window with n1 and n3 split and every slave copy flips. 20 fC held, and
       <m_n2, m_qs> held.
     - serious
     - Proposed: slave n1 and n2 through inverting C-elements of all three master copies (n1, n2,
       qs), so that no pair passes a filter; this departs from the plan's two-input filters.
       Strike every master pair from 500 ps before the falling edge to the edge, judged after
       the slave's late close.
     - fixed in the schematic: slave branches 1 and 2 take inverting C-elements of master (n1, n2,
       qs). ``tests/test_dfrbq_schematic.py`` strikes <m_n1, m_qs> with Q = 1 at 100 fC 300 ps and
       50 fC 200 ps before the falling edge at tt and 50 fC 500 ps before it at ss, and holds Q
       right at the end of the cycle; it failed on the schematic as briefed. The reviewer's own
       cases rerun on the revision (2026-12-20) held at tt and ss with Q = 1 and 0, Q wrong for
       0.3 to 2.1 ns after the strike and back before the next rise, which is finding 24
   * - 22
     - The late windows give Q a critical charge of 15 to 30 fC around both edges: m_n1 300 ps
       after the rise flips Q from 20 fC (tt) and 15 fC (ss), s_n1 200 ps before the fall from
       30 and 20 fC, s_n1 300 ps after the fall from 15 fC at both corners; a 100 fC pull-up on
       r1 flips Q at tt around the fall. The master's window lies inside the slave's
       transparent phase, so a wrong master value reaches Q at once and stays for the cycle.
       The master's late close comes 1.02 to 1.06 ns after the rise at tt and 1.76 to 1.82 ns
       at ss.
     - serious
     - Proposed: regenerate in the window by a two-of-three vote instead of the pair n1 and n3,
       and close the window at the slowest settle time found; until then the flip-flop's upset
       rows strike n1 and n3 of both latches through each window.
     - not fixed; pending rows ``review:dfrbq:22`` and ``plan:weakness:dlhq_late_window``
   * - 23
     - A strike on cb3 from 15 fC lets Q follow D for a while: a pull-up 1 ns before the fall
       (CLK high) for 1.35 to 1.70 ns at tt and 2.05 to 2.20 ns at ss, across the falling edge;
       a pull-down 2.5 ns after the fall for 0.44 to 0.60 ns (tt) and 0.94 to 1.06 ns (ss). The
       glitch opens master TG3 through c3 and c3m and re-arms the master's late clock through
       XMG3DP, or opens slave TG3's PMOS and re-arms the slave's late clock. Q comes back, so a
       judgement at the end of the slot passes it. c3 and c3m struck alone did no harm.
     - serious
     - Proposed: no single net both opens a TG3 and re-arms its latch's late clock. XMG3DP in
       series with a PMOS on the CLK pin, XSG3DP with a PMOS on se, slave cg-inv2's EN from se,
       a series device on the CLK pin in master TG3, and an upset bench that watches Q over the
       whole slot.
     - fixed in the schematic: an inverter of its own (ck3) starts c3, c3m and both late clocks,
       so cb3 clocks only slave TG3 and the hold devices of both cg-inv2, and slave cg-inv2's
       hold NMOS takes se. ``tests/test_dfrbq_schematic.py`` pulls cb3 up by 100 fC 1 ns before
       the fall with D opposite to Q at tt and holds Q below half the supply to the next rise; it
       failed on the schematic as briefed. The reviewer's seven cb3 cases rerun on the revision
       (2026-12-20) left Q right throughout at tt and ss
   * - 24
     - qs is held by charge through each late window, so one strike moves Q across a CLK edge:
       100 fC on m_qs 300 ps before the fall leaves Q wrong for 0.43 ns (tt) and 2.05 ns (ss),
       on s_qs 300 ps after the fall for 0.83 and 1.62 ns, and on r3 0 to 200 ps before the
       rise for 1.2 to 1.3 ns and 2.1 to 2.2 ns (r3 reaches master TG3's input through the
       NAND). In settled hold the same nets leave Q wrong for 0.14 to 0.5 ns.
     - minor
     - Proposed: cg-inv2 driven from the branch clock once qb has settled, and edge and upset
       benches that judge Q continuously. This is finding 19 of the latch as a Q move at a
       falling CLK edge.
     - not fixed; pending rows ``review:dfrbq:24`` and ``plan:weakness:dlhq_qs_window``
   * - 25
     - CLK to Q rise and fall differ by a third at 100 ps slews and 10 fF: 259.4 and 187.2 ps
       at tt, 392.2 and 280.9 ps at ss. A rising qs waits for cb3 (84 ps after CLK at tt, six
       gates on a 0.30/0.46 um inverter) to open slave TG3's PMOS, and slave cg-inv2's pull-down
       stays on until cb3 falls.
     - minor
     - Proposed: c3, me and XSG3DP from an inverter of their own, a wider cb3 inverter, and
       TG3's NMOS rebalanced against its PMOS.
     - not fixed. The revision widened the cb3 inverter to 0.50/0.76 um and took c3, me and
       XSG3DP off cb3, and the reviewer's bench then gave 272.9 and 185.8 ps at tt and 403.5 and
       278.2 ps at ss (2026-12-20): cb3 turns 47 ps after CLK, but a rising slave qs still takes
       143 ps against 81 ps for a falling one, because slave cg-inv2's hold NMOS stays on until
       se falls (finding 33). Fixed on the schematic with finding 33: after the skewed output
       stage, ``tests/test_dfrbq_schematic.py`` measured 218.3 and 211.2 ps at tt and 330.5 and
       332.2 ps at ss (2026-12-21) and holds them within 5% of their mean. The delay-matching
       rows ``sfg:spec:dfrbq_cq_match`` stand until the extracted cell is measured

What held in its runs: Q takes D at the rising edge and resets in both phases at tt and ss; with
D opposite to Q, Q never moved at a falling edge for CLK fall ramps up to 1.8 ns; reset forced
every node within 0.27 ns (tt) and 0.41 ns (ss), and a release swept from 1.6 ns before to 80 ps
after the rising edge left the slave copies agreeing; retention after 200 us of hold at ss left
the worst node 0.0015% of VDD from its rail; the eight paper pairs in settled hold of both
latches, eight master-slave pairs at mid-phase, master <n1, n2>, <n1, n3> and <n2, n3> before the
falling edge, and 100 fC on 26 branch, clock, reset, late-clock and filter nets and 11 storage
nodes at eight times per cycle with Q = 1 held apart from the cases above. It did not run the
Q = 0 sweep of the branch nets other than cb3, c3 and c3m, pairs near the rising edge, the fast
corner, the constraint tables or any extracted netlist. Near the recovery boundary (-350 ps at
tt, -500 to -600 ps at ss) Q pulsed for about 1.8 ns at ss before settling on the old value, as
in the setup case.

Review of the proposed Metal3 spines
------------------------------------

The change to the template proposed in ``doc/template.rst`` (Metal3 spines for the flip-flop's
clock and reset nets) went to a sixth reviewer who had no part in it, with the requirements
("Row template" and "Block" of the architecture), the template as built and the proposal. It drew
small GDS cases with klayout.db and ran the kit's KLayout DRC deck on them, recounted the
orders that ``study/floorplan.py`` found, and routed a block of twelve mock flip-flop abstracts
with our platform's ORFS flow, stopping at five findings. The figures are its own. The change is
not built, so no run of ours covers any of them; the proposal stands on the pending list with
them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - In a split gate slot the NMOS net's bar runs from the band's bottom to the cut and the
       PMOS net's from the cut to the top, so an NMOS spine must lie at least two tracks below
       the PMOS spine. Master TG1 and TG2 have cbk on the NMOS and CLK on the PMOS, the slave's
       TGs the opposite, so of the 100 track pairs for CLK and cbk none serves both TGs of branch
       1 or of branch 2; the reset devices add five more below-above conditions.
     - serious
     - Draw master TG1 and TG2 with their NMOS and PMOS gates in slots of their own, as the hold
       devices of CE_B are drawn, put CLK low and cb1 to cb3 high, and carry the conditions into
       the track assignment; then count the wider groups again.
     - not fixed; pending row ``plan:cell:sfg_dfrbq_1``
   * - 27
     - A landing pad that meets M2.d takes about 0.72 um of its track: 0.20 x 0.29 um fails
       M2.d, a 0.20 x 0.72 um pad overlaps another net's Via1 in the next slot (a short that the
       deck can't flag, since the shapes merge), a 0.38 um square fails M2.b to the next track,
       and 0.22 x 0.66 um between wires on both neighbouring tracks is clean. Counting pads as
       Metal2 places, the four orders that the search found need 11 or 12 places at some cut.
     - serious
     - Count pads as Metal2 places in ``study/floorplan.py`` and make the router treat them as
       fixed places before claiming a fit; move short reset spines back to Metal2 or group the
       forcing slots if no order fits.
     - not fixed; pending row ``plan:cell:sfg_dfrbq_1``
   * - 28
     - A 12-flip-flop block (mock abstracts, 108 um wide) with one Metal3 OBS rectangle over the
       band stopped in global route with ``DRT-0073 No access point for ff0/CLK``; with CLK and
       RESET_B as whole Metal3 spine pins it routed clean but pin access took about 450 s (about
       13 core-minutes, against 15 budgeted for the whole block step); with the spines as OBS
       shapes and CLK and RESET_B as Metal1 pins it routed clean in 19 s and 18 s. Magic's
       ``lef write`` writes real shapes, not a band, so "OBS like the Metal2 band" was wrong.
     - serious
     - CLK and RESET_B as Metal1 pins that reach a kept access track, as Q does, and the spines
       as OBS shapes from Magic; the block's time measured into ``doc/ci.rst``.
     - the wording in ``doc/template.rst`` is corrected; the rest not built; pending row
       ``plan:cell:sfg_dfrbq_1``
   * - 29
     - Two spines on one track that meet in neighbouring slots fail M3.b (0.12 um end gap) and
       short their pads, and a spine with drops in two neighbouring slots alone fails M3.d.
       Counting each spine over its drop slots inclusive, the orders need 9 to 10 Metal3 tracks,
       one more than ``study/floorplan.py`` reports, and a rerun with the first draft's spine
       list did not give the figures then written.
     - minor
     - Count each spine over its drop slots inclusive with a free slot between two spines on one
       track, extend any spine to at least 0.72 um, and write the figures from a rerun.
     - not fixed in ``study/floorplan.py``; the figures in ``doc/template.rst`` are from the
       rerun on the revised schematic with ck3 among the spines; pending row
       ``plan:cell:sfg_dfrbq_1``
   * - 30
     - A drop in a slot at the cell's edge distance (0.30 um from the side) puts its 0.72 um pad
       0.06 um past the side, so two abutted cells' pads overlap by 0.12 um and short two
       instances' nets; the deck passes it, since merged shapes give no spacing marker. A drop
       0.49 um from the side was clean.
     - minor
     - Grow pads inwards at the end slots, or keep drops at least 0.465 um from a side, and add
       the case to the abutment check.
     - not fixed; pending row ``plan:cell:sfg_dfrbq_1``

What held in its runs: Via2 at the 0.41 um slot pitch on one spine, drops of two spines in
neighbouring slots on neighbouring tracks, and a 0.22 x 0.66 um pad between two wires were clean;
spine y values fall on the platform's Metal3 tracks in both row orientations; and with Metal3
blocked over most of each flip-flop, OpenROAD still routed the 12-flip-flop block to zero
violations by moving traffic to Metal5. It did not run the row compiler or router with pads, a
real flip-flop layout, Magic's LEF, extraction, LVS, the antenna step, signoff's routed DRC on the
merged block, or a block denser than about 55% of its sites. The 108 um flip-flop is wider than
``flow/block``'s 74.4 um rows.

Review of the revised flip-flop schematic
-----------------------------------------

The schematic revised after findings 21 to 25 (three-input filters, ck3, se on slave cg-inv2's
hold NMOS, a wider cb3 inverter) went to a seventh reviewer who had no part in it, with the same
requirements and the earlier findings, before any layout. It ran its own ngspice benches on the
schematic (no wiring capacitance, 10 fF on Q, CLK at 10 ns with 50 ps edges, the upset bench's
pulse with the sense of the junction, D moving to the other level 150 ps after each rising edge),
stopping at five. The figures in the failing cases are its own, and it tried each proposed fix
only in the runs named. All five were fixed on the schematic on 2026-12-21, and the last column
names the test that runs each case; none has been run on an extracted netlist, since the
flip-flop has no layout yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - ck3 opens master TG3 through c3 and c3m and re-arms the master's late clock through c3
       and me, so a strike on it inside the master's window, while m_qs is held by charge, makes
       Q follow D. At ss with Q = 0, 10 fC pulling ck3 up 600 ps after the rise left Q wrong for
       1.23 ns; 100 fC from 200 to 800 ps (tt) or 1400 ps (ss) after the rise, for 0.9 and
       1.5 ns; a 10 fC pull-down on c3 for 0.48 ns (tt) and 0.74 ns (ss). 5 fC held, and c3m
       alone held at 50 fC.
     - serious
     - Proposed: TG3's PMOS in series with a PMOS on CLK, its NMOS in series with an NMOS on cb3,
       and XMG3DP in series with a PMOS on CLK; tried by the reviewer, 100 fC on ck3, c3, c3m or
       cb3 then held at tt and ss, and the master's window grew from 1.03 to 1.15 ns at tt.
     - fixed as proposed, on the schematic: ``tests/test_dfrbq_schematic.py`` strikes ck3 up
       (10 fC at ss, 100 fC at tt) and c3 down (10 fC at tt and ss) 0.45 to 0.6 ns after the
       rising edge, with D at the other level, and Q stayed at 0 in each (2026-12-21); the
       schematic before the fix gave Q at VDD in the same cases
   * - 32
     - After the falling edge s_qs is held by charge until sg3a falls (0.96 ns at tt, 1.65 ns at
       ss), and cb3 still drives slave TG3's PMOS, so a pull-down on cb3 in that time lets the open
       master write s_qs: with Q = 0 and D = 1, 100 fC 400 ps after the fall left Q wrong for
       0.50 ns at tt, and 600 ps after it for 0.77 ns at ss; 20 fC gave 0.40 ns at tt. Q = 1 held.
       Our rerun of the seven cb3 cases for finding 23 struck nowhere in this window.
     - serious
     - Proposed: a PMOS on se in series with slave TG3's PMOS and the se inverter at
       1.00/1.52 um; tried by the reviewer, 100 fC on cb3 200 to 1000 ps after the fall then held
       at tt and ss.
     - fixed as proposed, on the schematic: ``tests/test_dfrbq_schematic.py`` pulls cb3 down
       20 fC at tt 0.4 ns and 100 fC at ss 0.6 ns after the falling edge with D at the other
       level, and Q stayed at 0 (2026-12-21); the schematic before the fix gave Q at VDD
   * - 33
     - CLK to Q rise still waits for se: 272.9 and 185.8 ps at tt, 403.5 and 278.2 ps at ss (38%
       and 37% of the mean apart). se falls 152 ps (tt) after CLK, because its 0.30/0.46 um
       inverter also drives the 5 um gate of XSG3DN, while cb3 falls after 27 ps. Finding 25's
       covering text and this document's description of the clocks were wrong about this.
     - minor
     - Proposed: a wider se inverter (1.00/1.52 um gave 225.1 and 185.9 ps at tt) or an inverter
       of CLK of its own for slave cg-inv2's hold NMOS.
     - fixed on the schematic with the wider se inverter and a skewed output stage (qo at
       1.00/0.38 um, Q at 0.74/1.52 um), since the wider se inverter alone left 244 and 158 ps at
       tt once slave TG3's PMOS had a series PMOS on se (finding 32). Covered as finding 25
   * - 34
     - The three-input filters set the least CLK-high pulse: at ss, with D changed 2 ns before a
       pulse of 400 ps or less (D = 1) or 350 ps or less (D = 0), Q takes the new level and goes
       back 1.4 to 2.0 ns after the falling edge, since filter 1's three series PMOS take about
       700 ps to pull s_n1 up. The plan's two-input filters fail at 350 and 300 ps, three-input
       filters at 1.52/1.00 um at 300 and 250 ps; the kit Liberty gives sg13g2_dfrbp_1 176 ps.
     - minor
     - Proposed: double the filters' widths, and have char/'s pulse-width search judge Q at
       least 2.5 ns after the falling edge at ss.
     - filters widened to 1.00/1.52 um. char/'s pulse search already watches Q 6 ns after the
       last edge. The test first written for this held CLK high 350 ps between its 50% points
       while its name said 300 ps (finding 37); ``tests/test_dfrbq_schematic.py`` now writes a 1
       with 340 ps between the 50% points at ss, and the same bench found Q back at 0 after
       320 ps (2026-12-21), so the least CLK-high pulse is 1.8 to 1.9 times the kit Liberty's
       176 ps. Pending row ``review:dfrbq:37``
   * - 35
     - The hold time of D is positive, because master TG3 closes 85 to 117 ps (tt) and 130 to
       183 ps (ss) after CLK rises while slave TG3 opens at once: a D fall 50 ps after the rise
       pushes Q's rise out by 13% at tt and 37% at ss, so by char/'s 10% rule the hold of a
       falling D is 50 to 75 ps (tt) and 75 to 100 ps (ss), against -56 and -32 ps for the
       kit's sg13g2_dfrbp_1 at tt.
     - minor
     - Proposed: the gated master TG3 of finding 31, with which a D fall at 0 ps pushed Q out by
       only 3.5% (tt) and 2.9% (ss).
     - fixed by finding 31's gated master TG3: ``tests/test_dfrbq_schematic.py`` moves D from 1
       to 0 at the rising edge at tt and Q's rise is pushed out by less than 10% (0.6% at tt and
       0.5% at ss in a run of the same bench, 10% at tt with D falling 60 ps before the edge,
       2026-12-21)

What held in its runs: with D opposite Q and CLK falls of 0.1 to 3 ns, Q never moved at tt, ss,
ff, sf, fs or ss at -40 C; 100 fC on se, ck3, c3 and c3m outside the two windows above held; 14
master pairs struck 400, 200 and 50 ps before the fall at 100 fC left Q right at the end of the
cycle at both levels and corners (pairs with m_qs or m_qb still left Q wrong for 0.3 to 2.2 ns,
which is finding 24); <m_n1, m_n2> held with CLK high for 2 us at ss; D sweeps across the setup
boundary at ss never moved Q after the falling edge; and ``study/branches.py`` passed on the
schematic and on both of its trial variants. It did not run pairs around the rising edge, slave
pairs, strikes on the filters' stack nodes or on sdi1 and sdi2 near the edges, ladders below
10 fC or with Q = 1, reset release or retention, strikes at ff, the least CLK-low pulse, other
slews, or any extracted netlist.


Review of Metal3 as a second layer of the band
----------------------------------------------

The proposal that replaced the Metal3 spines (``doc/template.rst``, "Proposed change: Metal3 as a
second layer of the band") went to an eighth reviewer who had no part in it, with the row
template's requirements, the template as built and findings 26 to 30. The two-layer router and a
first ``sfg_dfrbq_1`` cell were being written at the same time, and the reviewer judged a copy of
the working tree taken at 04:06 on 2026-12-21. It drew small GDS cases with klayout.db and ran the
kit's DRC deck on them in the three runs that signoff makes (with a script of its own, not through
signoff), wrote LEF with Magic 8.3.629, and routed rows of inverters with the copied router,
stopping at four findings. The figures are its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - Magic's ``lef write -toplayer``, as ``sfg/lef.py`` ran it, wrote the pin CLK of a 4.80 um
       probe cell as its Metal3 wire alone (0.56 to 3.76 um on track 3) and put the labelled
       Metal1 bar into OBS, which is the whole-spine pin of finding 28. With no option every
       shape of the net was pin; ``-hide`` kept a Metal1 pin but wrote one Metal2 blanket over
       it. Only ``-pinonly`` gave the Metal1 bar as the pin and the net's Metal2 and Metal3 as
       OBS. Reading the code, only Q had a kept access track; CLK, D and RESET_B had none.
     - serious
     - Write ``lef write -toplayer -pinonly`` for cells whose pin nets run on Metal3 (tried by
       the reviewer on the probe); on ``sfg_dlhq_1`` it would turn D and GATE into Metal1-only
       pins, so the latch keeps ``-toplayer`` unless its spines get pin shapes or the block is
       rerun.
     - ``sfg/lef.py`` takes the option from the cell, and ``sfg_dfrbq_1`` asks for
       ``-pinonly``; one bar each of CLK, D and RESET_B now reaches the kept access track, as Q
       does. Not run through signoff's lef check yet, since the flip-flop is not in the
       library; pending row ``plan:cell:sfg_dfrbq_1``
   * - 42
     - The router charged no congestion at a net's starting places, so a net that rose through
       Via2 at its leftmost bar never paid for the Metal2 it took there. A row of 12 inverters
       into 12 more in reverse order (12 nets across the middle) stopped congested after 80
       rounds, with one net's stacked drop and another's Via1 0.51 um apart on track 6.
     - serious
     - Charge each starting place 400 times its crowding, as the other places are charged;
       tried by the reviewer, rows with 12, 14 and 16 crossing nets then routed DRC-clean.
     - fixed as proposed in ``sfg/route.py`` for two-layer rows (the Metal2-only routes of
       ``sfg_dlhq_1`` keep their signed-off form); ``tests/test_stack.py`` routes the 12-net
       row on two layers and checks Metal2 and Metal3 width and space
   * - 43
     - A landing needs a full wire place's clearance: at the 0.41 um pitch, a stacked drop at
       slot 0 with its Metal2 landing reaching slot 1 fails M2.b (0.09 um) against another
       net's via, wire end or stack at slot 2, and is clean against slot 3. Two nets' Metal3
       wires ending in neighbouring slots fail M3.b and M2.b; in next-but-one slots they fail
       M2.b when a landing points towards the other. So a drop takes four places on its track,
       and the proposal's text said it took one more. The router chooses the landing's side
       after its search, so the search never costs it.
     - serious
     - State the four-place rule, and choose the landing's side inside the search at the
       current pressure.
     - the text of the proposal is corrected. The router registers each landing as a wire of
       its net, so the negotiation sees its clearance and a layout is only written once no two
       nets clash, but the side is still chosen after the search; not fixed, pending row
       ``plan:cell:sfg_dfrbq_1``
   * - 44
     - ``study/floorplan.py`` counts only the nets that cross a cut, not the landings that the
       text said it counts, and the figure of 15 was stale: its rerun gave 17, 17, 17 and 16
       crossing nets for seeds 1 to 4, and 19, 19, 18 and 18 counting the nets present at
       either slot of a cut, which the via clearance needs.
     - minor
     - Count present nets and landings, let the router be the test of fit, and write figures
       from a rerun.
     - the text now says what the study counts and that the router is the test of fit; the
       count itself is not changed

What held in its runs: stacked Via1 and Via2 on one track at one slot, with the landing to
either side and with three nets' stacks on neighbouring tracks and slots; a layer change at a
slot with no bar; abutment of a 4.80 um cell whose Metal2 and Metal3 end 0.14 um inside both
sides, in all four flip pairs and with a flipped row above; and the routed rows above. In the
kit's deck the Metal3 rules equal the Metal2 ones (width, space, enclosures, area 0.144 um2 and
density) and Via2's width and space equal Via1's, but V2.c is the Metal2 enclosure of Via2
(0.005 um) where V1.c is the Metal1 enclosure of Via1 (0.01 um), so the text's pairing by name
was not exact. The antenna rule is cumulative from Metal1 upwards. A net that goes from Metal2 to
Metal3 and back one slot later fails M2.b between its own pieces. It did not run signoff, the
flip-flop (which did not route in its copy), extraction, LVS, the antenna or density decks, slot
pitches above 0.41 um, or another Magic version. A block of four 74.4 um rows with eight mock
flip-flops (Metal1 pins, Metal2 OBS over the band with holes over the pins, Metal3 OBS over the
band) passed pin access and global route, and detailed routing stalled at 14 Metal2 violations
after about 12 minutes; they were not located and may come from the mock's access holes.

Review of the flip-flop schematic after findings 31 to 35
---------------------------------------------------------

The schematic with the fixes for findings 31 to 35 (series devices on master and slave TG3 and
on the master's late-clock PMOS, filters and se inverter at 1.00/1.52 um, a skewed output stage)
went to a ninth reviewer who had no part in it, with the requirements and every earlier finding.
It ran its own ngspice benches on the schematic (no wiring capacitance, 10 fF on Q, 50 ps CLK
ramps, widths between 50% points), compared them with the schematic before the fixes, and found
four faults, none of them an upset: every strike on the new series devices and clock nets held at
100 fC. The figures are its own. The layout was drawn from this schematic while the review ran,
and none of the four is fixed; each stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The least CLK-low pulse grew: at ss, with D changed 5 ns before a low pulse, Q never took
       the new value at 350 ps, took it 2.26 to 2.35 ns after the rising edge at 400 ps and 0.30
       to 0.35 ns after it at 650 ps (0.32 ns for a long pulse), so by a 10% push-out the least
       CLK-low pulse is about 650 ps at ss (410 to 450 ps before, 214 ps in the kit Liberty) and
       about 400 ps at tt. Master TG3 now opens only once c3 falls (132 ps after CLK at ss) and
       drives m_qs, with the doubled filters' gates, through two series devices; the series PMOS
       on mg3d delays the master's late clock as well.
     - minor
     - Widen master TG3; tried at 1.00/1.52 um per device, which gave about 560 ps at ss (wider
       XMG3DC and XMG3DP gave nothing).
     - not fixed; pending row ``review:dfrbq:36``
   * - 37
     - Finding 34 was not fully fixed, and its test held CLK high for 300 ps between the ends of
       its ramps, 350 ps between the 50% points. At ss, with D = 1, CLK-high pulses of 300 and
       320 ps make Q rise and fall back about 2.1 ns later; 340 ps passes. With D = 0, 260 ps
       fails and 270 ps passes. The kit Liberty gives 176 ps.
     - minor
     - Define the width at 50% in the test, and widen the filters further (2.28/1.50 um passed
       at 280 ps, with more load on master n1, n2 and qs, not measured).
     - the test now takes widths between 50% points and writes a 1 with 340 ps at ss, and the
       same bench found Q back at 0 after 320 ps (2026-12-21); the filters are not widened.
       Pending row ``review:dfrbq:37``
   * - 38
     - CLK to Q rise and fall still miss the delay-matching targets: at tt, at 100 ps slew and
       10 fF, 244.5 and 237.1 ps are 3.1% apart against 2%, and the grid reaches 7.8% (300 ps,
       2 fF); at ss the grid is within 5.0%. The test of finding 25 passed at 30 ps slew against
       its own 5% limit.
     - minor
     - qo's PMOS at 0.34 um and Q's NMOS at 0.86 um, tried: 1.5% at the reference point at tt,
       6.0% at worst on the grid, within 2.9% at ss.
     - not fixed; the delay-matching rows ``sfg:spec:dfrbq_cq_match`` and ``_grid`` stand, and
       pending row ``review:dfrbq:38``
   * - 39
     - The setup time of a rising D grew: at ss, D 500 ps before the edge makes Q rise and fall
       back 2.45 ns after it, and 525 ps is right, so setup is about 525 ps, 2.8 times the kit's
       188 ps (450 to 475 ps before); at tt the boundary lies between 320 and 340 ps (280 to
       300 ps before). A falling D was not bisected.
     - minor
     - Widen master TG3, as for finding 36 (not tried on setup).
     - not fixed; pending row ``review:dfrbq:39``

On findings 22 and 24 it measured that the master's late window after the rising edge grew from
976 to 1016 ps at tt and from 1694 to 1780 ps at ss, and the slave's after the falling edge shrank
from 962 to 819 ps (tt) and from 1670 to 1456 ps (ss). 3 fC on s_qs 400 ps after the falling edge
with Q = 0 gives a 110 ps glitch of Q at tt (none before), and slave TG3's new middle node
(between its two PMOS) acts as s_qs does: 100 fC just after the falling edge left Q wrong for
0.98 ns, 50 fC for 240 ps, and 20 fC held.

What held in its runs: 100 fC single strikes at tt and ss at both levels of Q, with D moving
150 ps after the rising edge, on cb3, se, ck3, c3, c3m, mg3d's new middle node, master TG3's two
middle nodes and me, in both clock phases and both senses, except slave TG3's middle node above;
cb3 pulled up 20 to 300 ps after the rise with D rising 10 ps after it; sdi1 and filter 1's four
stack nodes at 20 and 100 fC before the falling edge; D moving -10 to +120 ps around the rising
edge at tt, and at ss with 300 ps and 1 ns CLK ramps, for both D edges (hold); Q never moved with
D opposite through CLK falls of 0.1, 3 and 10 ns at tt, ss, ff, sf, fs and ss at -40 C; and the
RESET_B release swept around the falling edge at ss. It did not run pairs, ladders below 100 fC
on the clock nets, strikes at ff, the setup of a falling D, removal, retention, leakage, energy,
the least CLK-high pulse at tt, or any extracted netlist.

Found after layout
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - Late-clock nodes floated while a long gate switched, and slave qb floated beside cb2 and
       sg3ab: 1.62 V and 2.09 V across devices rated 1.6 V.
     - serious
     - Long NMOS always on, capacitor; qb, qs, n3b routed apart.
     - dlhq_device_v, dfrbq_device_v
   * - 46
     - With 10 ps input edges, the GATE fall kicked qs below VSS while cg-inv2's node beside its
       late PMOS floated above VDD: 1.617 V across that PMOS at tt.
     - serious
     - cg-inv2's hold devices moved between its qb and late devices.
     - dlhq_device_v_fast
