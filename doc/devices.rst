Device voltages
===============

The kit rates every terminal pair of sg13_lv_nmos and sg13_lv_pmos at 1.6 V (VGS_MAX, VGD_MAX,
VDS_MAX, VGB_MAX, VDB_MAX and VSB_MAX in its model cards). A node that floats while a gate next
to it switches can be kicked past a rail, so we measure the largest voltage across any two
terminals of any device of a cell over ordinary operation. signoff checks no device rating, so
this is our own bench, ``python -m study.soa``, with the rows dlhq_device_v and dfrbq_device_v
of ``signoff/sfg.toml`` (at most 1.6 V at tt and ss).

The bench runs the netlist that ``signoff extract`` writes. Every input is driven through the
kit's sg13g2_buf_1 from a ramp of 100 ps (20 to 80%), Q carries 10 fF, and ngspice steps at
most 10 ps. For each device it takes the largest absolute difference over the run between each
pair of its drain, gate, source and bulk, and the figure is the largest of these. Pairs on one
net are left out, and any instance that is not an sg13 MOS device stops the bench.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Cell
     - Run
   * - sfg_dlhq_1
     - 65 ns: GATE pulses that write 0 and 1, D moving while the latch is open and while it is
       closed
   * - sfg_dfrbq_1
     - 132 ns with a CLK period of 16 ns: captures of both levels, D moving in both clock phases,
       RESET_B low in each phase and across a rising edge

``tests/test_soa.py`` compares the bench with a hand calculation. An off NMOS whose drain has
10 fF to an input that steps by VDD, 10 fF to VSS and the bench's 10 fF load must read VDD / 3
from drain to gate; the bench gives 0.409 V against 0.400 V at tt.

Figures
-------

From ``signoff sim signoff/sfg.toml soa`` on 2026-12-21:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 64

   * - Cell
     - tt
     - ss
     - Worst device
   * - sfg_dlhq_1
     - 1.54 V
     - 1.38 V
     - the keeper's long PMOS, from n3b to its inner node
   * - sfg_dfrbq_1
     - 1.54 V
     - 1.38 V
     - the slave keeper's long PMOS, from s_n3b to its inner node

Each late clock's slow node (g3d, mg3d, sg3d) falls through a short NMOS on the early clock in
series with a long NMOS whose gate is on VDD, against an NMOS capacitor, so no long gate switches
next to it; in the latch g3d stays within 0.05 V of the rails. In the flip-flop the router keeps
qb and qs of each latch from every clock net and n3b from cb3 (``doc/flipflop.rst``).

The largest voltage left is the keeper's. Its long devices still switch with the late clock, and
a long PMOS that turns off lifts its inner node above VDD while the stack is open. It stays below
the rating at tt and ss, and is listed as a weakness, since the fast corner (1.32 V) is not run.
