CI time
=======

CI runs ``.ci/run`` on a clean clone: ``make``, then ``make test``. It must end within 60
minutes on a 2-core machine too, so each step is budgeted in core-minutes (user plus system CPU
time) and measured whenever an issue adds work to it.

The figures below were measured on 2026-12-20 on the 8-core development machine, with each make
target under ``time`` and the library holding sfg_inv_1, sfg_tap_1, sfg_fill_1, sfg_fill_2 and
sfg_dlhq_1. The venv was already in place, so its creation (about half a minute of pip, mostly
download) is not in the table.

=====================================  ==========  ============  ====================
Step in CI                             Wall (s)    Core-minutes  Budget (core-minutes)
=====================================  ==========  ============  ====================
GDS, LEF and extraction of all cells   6           0.1           5
characterisation, two corners          244         18.2          35
the kit latch's characterisation       26          2.5           counted with the line above
block place and route                  178         3.0           15
block DRC and LVS (signoff's routed)   9           0.3           counted with the line above
signoff run without the studies        45          1.5           25
parameter-limit variants (signoff's
drc, abutment, lvs and lef, four
times)                                 101         5.3           counted with the line above
kit DRC on the primitives, four
values of each parameter               37          3.8           counted with the line above
studies inside signoff run: retention
and edge benches, two corners          275         13.3          25
upset bench, two corners, with the
kit latch                              113         6.7           counted with the line above
kit and spacing benches                2           under 0.1     counted with the line above
the keeper and C3 faults (with their
clean run of the spec group)           656         39.7          counted with the line above
pytest                                 47          about 1.5     5
=====================================  ==========  ============  ====================

``make test`` as a whole took 253 s of wall time and 21 core-minutes (pytest, the primitives' DRC,
the variants and the whole signoff run). Characterisation is one ngspice session per table and
runs as many sessions as the machine has cores; with two workers the same library took 6.5 to
8 minutes of wall time and 13 to 16 core-minutes. The latch's setup, hold and pulse-width tables
dominate it.

The keeper fault is slow because signoff first runs the whole spec group on a clean copy, which
repeats the edge bench, before it runs the faulted row. The studies and the fault together come
to about 26 core-minutes, one over their budget.

The parameter-limit variants and the primitives' DRC were measured again when the odd multiples of
each step next to the ends of the ranges were added (``make signoff-variants`` and ``make
primitives-drc`` under ``time`` on 2026-12-20, same machine). They doubled the variant runs from
two to four.

A whole ``.ci/run`` on a clean clone of the commit that added the studies, with an empty HOME,
took 316 s for ``make`` and 271 s for ``make test`` on the same machine; each run prints these
two times in the closing line of its output. In that run signoff reported 8 s for the fault
check against the 212 s of the run in the table; the reason for the difference was not looked
into.

The upset bench was measured with ``signoff sim signoff/sfg.toml upset`` (both corners at once)
and the two faults with ``signoff run signoff/sfg.toml --only faults``, on 2026-12-20 on the
same machine while other runs shared it. One struck slot of the first version's latch, 13.7 ns
of transient with a write, a hold, a strike and a watch, costs 1.04 s of processor time at tt and
1.08 s at ss. A corner strikes 184 slots, 110 of them at the top of the ladder, and the rest go
down the ladder and bisect the nets and pairs that upset. The fault check reruns the whole spec
group on a clean copy first, then the upset bench for the C3 fault and the retention bench for
the keeper fault, so the upset bench runs three times in ``make test``.

With the upset bench, the studies and faults come to about 60 core-minutes against the 25
budgeted, and the whole of ``make`` and ``make test`` to an estimated 110 core-minutes, which is
about 55 minutes on a 2-core machine. The first version's long slots (its late clock needs 6 ns to
settle and its writes 2.5 ns) and its edge bench (161 steps of 7 ns in each direction) cause most
of it. The clean-clone run of the commit before the upset bench took 680 s for ``make`` and 984 s
for ``make test`` on the 8-core machine, with characterisation at 23.0 core-minutes.

The comparison with the kit latch added its characterisation to ``make`` (``char.run --cell
sg13g2_dlhq_1``, 2.46 core-minutes on 8 workers), and the library's characterisation was measured
again in the same ``make`` on 2026-12-20 at 18.2 core-minutes, after its energy runs were
lengthened to 5 ns after each edge. The kit bench only reads the figures that ``make`` recorded,
and the spacing bench extracts one layout, so both take seconds.

Second version of the latch
---------------------------

A whole ``.ci/run`` on a clean clone of the commit that finished the second version (26bcc9d),
with an empty HOME and under ``/usr/bin/time``, took 2023 s of wall time and 105.6 core-minutes
(6240 s user, 99 s system) on the 8-core development machine on 2026-12-20, while other jobs
shared the machine. It printed 701 s for ``make`` and 1322 s for ``make test``. The parts that
print their own cost were:

=====================================  ==========  ============
Step in CI                             Wall (s)    Core-minutes
=====================================  ==========  ============
characterisation, two corners          289         23.1
the kit latch's characterisation       73          3.8
block place and route                  294         5.2
pytest                                 160         about 2.7
signoff's arcs check                   111         not printed
signoff's spec group (the studies)     705         not printed
the keeper and C3 faults               303         not printed
=====================================  ==========  ============

The signoff run as a whole, with the primitives' DRC and the variants, comes to about 70
core-minutes by difference. Characterisation grew from 18.2 to 23.1 core-minutes because the
constraint runs of ``char/`` now watch Q 6 ns after the last edge instead of 3.5 ns, and the
upset bench now runs in full for the C3 fault as well. At 105.6 core-minutes the whole of CI is
over the 100 core-minutes that two cores give in 60 minutes, so a 2-core machine would not finish
it in time; the item is on the pending list. The upset bench costs 1.03 s (tt) and 0.93 s (ss)
per struck slot of 10.7 ns, 179 and 181 slots per corner (``doc/upset.rst``), and the edge bench
runs the 5 ps sweep and ten bisections of each split boundary in each direction, two ngspice
sessions per corner.

The flip-flop's schematic tests, its branch rules and floorplan study, and the characterisation
tests of flip-flops on the kit's sg13g2_dfrbp_1 add 3.7 core-minutes to pytest (223 s of wall
time and 225 s of processor time under ``/usr/bin/time``, on the same machine on 2026-12-20,
while a reviewer's runs shared it). A whole ``.ci/run`` of the commit that added them took 136.4
core-minutes and 2623 s, but that machine was busy with a reviewer's block routing and ngspice
runs at the time, and the characterisation alone, which does the same work in both runs, came to
29.5 core-minutes against 23.1, so that figure is high by about a quarter. Either way CI is over
the 2-core budget.

The flip-flop
-------------

sfg_dfrbq_1 joined the library with its layout on 2026-12-21. Building its GDS takes about two
minutes of one core, nearly all of it in the two-layer router (121 s under ``time`` for ``python
-m sfg.build`` on the development machine while other runs shared it), and ``make`` builds it once
and each of the two faults' copies builds it again. signoff's abutment check took 368 s with the
flip-flop and the latch in its array, in a run of ``signoff run --only`` on the same shared
machine, against 63.5 s for the latch alone in the last clean-clone CI run. pytest does not route
it; it checks the width of its placed row instead.

A whole ``.ci/run`` on a clean clone of the commit that put the flip-flop into the library
(07253e3, before the block used it), with an empty HOME and under ``/usr/bin/time``, took 2498 s
of wall time and 121.8 core-minutes (7204 s user, 102 s system) on the 8-core development machine
on 2026-12-21, while the next commit's CI run and a characterisation shared the machine. It
printed 714 s for ``make`` and 1783 s for ``make test``. The parts that print their own cost were:

=====================================  ==========  ============
Step in CI                             Wall (s)    Core-minutes
=====================================  ==========  ============
characterisation, two corners          252         27.6
the kit latch's characterisation       37          4.4
block place and route                  239         4.0
pytest                                 454         not printed
signoff's abutment check               125         not printed
signoff's arcs check                   80          not printed
signoff's spec group (the studies)     789         not printed
the keeper and C3 faults               432         not printed
=====================================  ==========  ============

The faults grew from 303 to 432 s because each faulted copy builds the flip-flop's GDS again, and
the abutment check from 64 to 125 s. At 121.8 core-minutes CI is further over the 100 that two
cores give in 60 minutes; the item stays on the pending list.

The block now holds a register of two sfg_dfrbq_1 in rows of 300 sites. With no Liberty for the
flip-flop, the flow treats it as a black box (OpenROAD's ORD-2011 warning), which a structural
netlist with no timing-driven step allows. Its place and route took 228 s of wall time and 7.9
core-minutes, and signoff's routed check 12.2 s and 0.5 core-minutes, on the shared machine on
2026-12-21; pin access on the flip-flop takes most of it, so detailed routing reuses the access
points of global routing (``-no_pin_access``), which took the flow from 16.9 to 11.0
core-minutes in a trial with a provisional Liberty.

Its characterisation is left out of ``make lib`` (``char.run --except sfg_dfrbq_1``), because it
is more than CI can hold. A run of ``char.run --cell sfg_dfrbq_1 --corner tt --jobs 4`` on its
extracted netlist, on 2026-12-21 while CI and three reviewers' ngspice runs shared the machine,
had not finished when its one-hour limit stopped it, after 109 core-minutes of processor time:
each constraint table took about 20 minutes of one worker, since every run holds four flip-flops
for 28.5 ns (a whole clock cycle to set the state, the race, and 6 ns of watch) with 980 wiring
capacitances each. The kit's sg13g2_dfrbp_1, extracted the same way, took 16.1 core-minutes at
tt. The flip-flop's pre-layout edge bench (``doc/flipflop.rst``) costs about 41 core-minutes per
corner and is not in CI either. Both must shrink before the flip-flop's Liberty and rows run in
CI; the items stand on the pending list.

Device voltages
---------------

The device-voltage bench (``doc/devices.rst``) runs both cells at both corners, each through the
kit's buffer and with ideal 10 ps edges, in one signoff bench: 478 s of processor time and 246 s
of wall time for ``signoff sim signoff/sfg.toml soa`` (the median of three runs under
``farm-bench`` on the 8-core development machine on 2026-12-22, nothing else running), about
8.0 core-minutes. The flip-flop's 132 ns runs take most of it: about 146 s each with 10 ps edges
and a 2 ps step, and 35 s through the buffer; the latch's 84 ns runs take 31 and 8 s (one
run's notes).

With its late clocks' capacitors and the rule that keeps qb, qs and n3b from the clock nets,
the flip-flop's row takes 140 rounds of the router instead of 76, and building its GDS still about
two minutes of one core (113 s under ``/usr/bin/time``, 2026-12-21); ``make`` builds it once and each of the two faults'
copies again. The upset bench's watch after <n1, n2> runs a second time at half the step where
ngspice stops on Q's flip, which it did once, at ss with the latch storing 1, in the run of
2026-12-21; that is one more 20 us run of one latch.

A whole ``.ci/run`` on a clean clone of the commit that added the bench (af28236), with an empty
HOME and under ``/usr/bin/time``, took 1346 s of wall time and 72.4 core-minutes (4265 s user,
82 s system) on the 8-core development machine on 2026-12-21, while other runs shared it; it
printed 340 s for ``make`` and 1007 s for ``make test``. Against the 121.8 core-minutes of the
run above it is low, and the reason was not looked into; the machine and its load differ.

A whole ``.ci/run`` on a clean clone of the commit that moved cg-inv2's hold devices (ae4f2af),
with the device-voltage bench's 10 ps runs, with an empty HOME and under ``/usr/bin/time``, took
1190 s of wall time and 67.4 core-minutes (3972 s user, 73 s system) on the 8-core development
machine on 2026-12-22, with nothing else running; it printed 344 s for ``make`` and 846 s for
``make test``. In that run each fault's folder under ``build/signoff`` holds only the bench of
the row that the fault must fail (upset, retention), so the device-voltage bench ran once.

The same ``.ci/run`` on a clean clone of 247920f, pinned to two cores of that machine with
``taskset -c 0,1`` (so ``nproc`` gave 2 and every step ran two workers), with an empty HOME and
under ``/usr/bin/time``, took 2258 s of wall time (37.6 minutes) and 66.5 core-minutes (3924 s
user, 67 s system) on 2026-12-22, with nothing else running; it printed 622 s for ``make`` and
1636 s for ``make test``, and exited 0 with SIGNOFF OPEN. That is within the 60 minutes and 100
core-minutes that two cores give; a 2-core machine of the project's kind was not tried.
