Device voltages
===============

The kit rates every terminal pair of sg13_lv_nmos and sg13_lv_pmos at 1.6 V (VGS_MAX, VGD_MAX,
VDS_MAX, VGB_MAX, VDB_MAX and VSB_MAX in its model cards). A node that floats while a gate next
to it switches can be kicked past a rail, so we measure the largest voltage across any two
terminals of any device of a cell over ordinary operation. signoff checks no device rating, so
this is our own bench, ``python -m study.soa``, with four rows of ``signoff/sfg.toml``, each at
most 1.6 V at tt and ss: dlhq_device_v and dfrbq_device_v, and dlhq_device_v_fast and
dfrbq_device_v_fast.

The bench runs the netlist that ``signoff extract`` writes, and each cell twice:

- for the rows without a suffix, every input is driven through the kit's sg13g2_buf_1 from a
  ramp of 100 ps (20 to 80%), and ngspice steps at most 10 ps;
- for the rows ending in ``_fast``, every input is an ideal ramp of 10 ps (20 to 80%) on the
  pin, the smallest input transition of the cells' Liberty tables, and ngspice steps at most
  2 ps. On the old latch below, steps of 0.25, 1 and 5 ps gave 1.6170, 1.6172 and 1.6182 V
  against 1.6173 V at 2 ps (tt, 2026-12-21).

Q carries 10 fF. For each device the bench takes the largest absolute difference over the run
between each pair of its drain, gate, source and bulk, and the figure is the largest of these.
Pairs on one net are left out, and any instance that is not an sg13 MOS device stops the bench.
The runs use ngspice's own sparse solver: with ideal sources on its pins, KLU reported the
flip-flop's operating point singular at tt, a message on which our reader stops the bench.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Run
   * - sfg_dlhq_1
     - 84 ns of GATE pulses with a 16 ns period. Each level is held, then D moves to the other
       while the latch is open, so that it closes on a level just written; D also moves while
       the latch is closed, pulses while it is open, and is written at an opening edge
   * - sfg_dfrbq_1
     - 132 ns with a CLK period of 16 ns: captures of both levels, D moving in both clock phases,
       RESET_B low in each phase and across a rising edge

``tests/test_soa.py`` compares the bench with a hand calculation. An off NMOS whose drain has
10 fF to an input that steps by VDD, 10 fF to VSS and the bench's 10 fF load must read VDD / 3
from drain to gate; at tt the bench gives 0.409 V through the buffer and 0.396 V with the ideal
ramp, against 0.400 V.

Figures
-------

From ``python -m study.soa --netlist`` on the extracted latch and ``signoff run`` on the flip-flop, at
tt and ss, 2026-12-21:

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 11 11 40

   * - Cell
     - tt, buffered
     - ss, buffered
     - tt, 10 ps
     - ss, 10 ps
     - Worst device
   * - sfg_dlhq_1
     - 1.560 V
     - 1.414 V
     - 1.617 V
     - 1.471 V
     - with 10 ps edges, cg-inv2's PMOS on g3a, from its inner node to qs
   * - sfg_dfrbq_1
     - 1.538 V
     - 1.376 V
     - 1.592 V
     - 1.447 V
     - with 10 ps edges at tt, master CE_C's PMOS, from m_n2 to its bulk; at ss, the PMOS of
       se's inverter, from VDD to se

The latch misses dlhq_device_v_fast at tt. In cg-inv2 (VDD, the PMOS on GATE, the PMOS on qb,
the PMOS on g3a, qs) the node between the PMOS on qb and the PMOS on g3a has no path to either
rail while qb and g3a are high, and the gate edges next to it lift it above VDD. From the GATE
fall until the late clock closes cg-inv2, qs holds a 0 by charge alone, and the GATE edge that
closes TG3 pulls it below VSS. A faster GATE edge pulls it further, and with 10 ps edges the two
put 1.617 V across the PMOS on g3a.

Each late clock's slow node (g3d, mg3d, sg3d) falls through a short NMOS on the early clock in
series with a long NMOS whose gate is on VDD, against an NMOS capacitor, so no long gate switches
next to it. In the flip-flop the router keeps qb and qs of each latch from every clock net and
n3b from cb3 (``doc/flipflop.rst``). The keepers' long devices still switch with the late clock,
and a long PMOS that turns off lifts its inner node above VDD while the stack is open; that is
listed as a weakness, and the fast corner (1.32 V) is not run.
