CI time
=======

CI runs ``.ci/run`` on a clean clone: ``make``, then ``make test``. It must end within 60
minutes on a 2-core machine too, so each step is budgeted in core-minutes (user plus system CPU
time) and measured whenever an issue adds work to it.

The figures below come from one run of the make targets in order, each under ``/usr/bin/time``,
from an empty ``build/`` on 2026-12-20 on the 8-core development machine. The library then held
sfg_inv_1 and sfg_tap_1. The venv was already in place, so its creation (about half a minute of
pip, mostly download) is not in the table.

=====================================  ==========  ============  ====================
Step in CI                             Wall (s)    Core-minutes  Budget (core-minutes)
=====================================  ==========  ============  ====================
GDS, LEF and extraction of all cells   2.7         0.06          5
characterisation, two corners          2.9         0.19          35
block place and route                 36          0.66          15
block DRC and LVS (signoff's routed)   8.5         0.33          counted with the line above
signoff run without the studies        10.9        0.73          25
parameter-limit variants (signoff's
drc, abutment, lvs and lef, twice)     21.8        1.40          counted with the line above
studies inside signoff run             not built   0             25
pytest                                 8.6         0.32          5
=====================================  ==========  ============  ====================

The block's figures are from ``make block`` and ``signoff run --only routed`` on the same day and
machine, for four rows of 48 inverters, end caps and fill. With the flow limited to two cores it
took 32.7 s of wall time and 0.57 core-minutes.

The characterisation step ran eight ngspice sessions (one per output edge and one for leakage,
per cell and corner) on eight workers. With ``--jobs 2``, as on a 2-core machine, it took 4.9 s of
wall time. A whole ``.ci/run`` on a clean clone with an empty HOME is timed in the closing line of
its output.
