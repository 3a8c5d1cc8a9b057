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
  2 ps. Steps of 0.25, 1 and 5 ps gave the latch's figure within 1 mV of the 2 ps step's
  (1.6170, 1.6172 and 1.6182 V against 1.6173 V at tt, 2026-12-21, on the layout that the
  present cg-inv2 replaced).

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

From ``signoff sim signoff/sfg.toml soa`` on 2026-12-22:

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
     - 1.559 V
     - 1.419 V
     - 1.556 V
     - 1.416 V
     - C3's NMOS on n3b, from qb to its gate, under both drives
   * - sfg_dfrbq_1
     - 1.538 V
     - 1.376 V
     - 1.592 V
     - 1.447 V
     - buffered, the slave keeper's long PMOS, from s_n3b to its inner node; with 10 ps edges
       at tt, master CE_C's PMOS on m_n1b, from m_n2 to its bulk, and at ss the PMOS on CLK of
       se's inverter, from VDD to se

So every device of both cells stays within the kit's 1.6 V at tt and ss, whether the inputs come
through sg13g2_buf_1 from 100 ps ramps or as ideal 10 ps ramps on the pins. The least margin is
41 mV in the latch (through the buffer) and 8 mV in the flip-flop (with 10 ps edges), both at tt,
and the fast corner (1.32 V) is not run.

In cg-inv2 each stack runs from its rail through the device on qb, the hold device (the PMOS on
GATE, the NMOS on g3b) and the late device (the PMOS on g3a, the NMOS on g3ab) to qs. From the
GATE fall until the late clock closes cg-inv2, qs holds its level by charge alone, and the edges
that close TG3 kick it: the GATE fall pulls it down and the g3b rise pushes it up. The node
between the hold device and the late device is moved by the same edge the same way, so the late
device does not see the sum of a kicked qs and an inner node that floats at the other rail. The
largest voltage across cg-inv2's late PMOS is 1.541 V with 10 ps edges at tt.

Each late clock's slow node (g3d, mg3d, sg3d) falls through a short NMOS on the early clock in
series with a long NMOS whose gate is on VDD, against an NMOS capacitor, so no long gate switches
next to it. In the flip-flop the router keeps qb and qs of each latch from every clock net and
n3b from cb3 (``doc/flipflop.rst``). The keepers' long devices still switch with the late clock,
and a long PMOS that turns off lifts its inner node above VDD while the stack is open: 1.535 V
in the latch and 1.538 V in the flip-flop at tt through the buffer. These margins are listed as
weaknesses in ``signoff/pending``.
