# Pre-layout study of the capture of sfg_dlhq_1

The first version of the latch left its copies disagreeing after a D edge near the closing GATE edge, because
nothing in the resilient cell regenerates once TG1 and TG2 have closed. This study compares ways of regenerating
a split capture on the hand-written schematic `cells/sfg_dlhq_1.spice` of the second version, at tt (1.20 V,
25 C) and ss (1.08 V, 125 C), before the layout was drawn.

    python -m study.latch_prelayout [--jobs N]

Each task runs in its own folder under `build/latch_prelayout/capture/`, one thread per ngspice run, and all
figures go to `build/latch_prelayout/capture/results.json`.

## The second version

Against the stage table of the first version, three things changed in the resilient cell and the keeper.

| Change | Why |
|---|---|
| n1a and n2a are merged into n1 and n2. TG4 and TG5 are gone, and CE_B and CE_C drive n1 and n2 through a clock device in series on each side, on only in hold (NMOS on g1b or g2b, PMOS on GATE). | With TG4 and TG5, a D edge a few hundred ps before the GATE fall left n1a and n2a unwritten when the loops closed, and the charge shared between n1 and the old n1a collapsed the cell to mid-rail. A clocked C-element whose inputs disagree drives nothing, so a write that is still on its way through n3 meets no contention. |
| While the late clock g3a is high, devices on g3a and g3ab bridge the n2 devices of CE_A and the n2b devices of CE_B. CE_A then acts as an inverter n1 to n3, and CE_B (enabled by its clock once GATE is low) as an inverter n3 to n1. | n1 and n3 form a cross-coupled pair from the GATE fall to the late close, so a capture that leaves n1 and n2 near mid-rail regenerates. In hold (g3a low) both are plain C-elements again. |
| The n3b keeper is an inverting C-element of n3 and qb, with a long device on each side next to n3b that the late clock turns on in hold. | It drives n3b only while n3 and qb agree, so a strike on qb alone can't reach n3b. With the long devices at the rail side, a strike on both n3 and qb coupled n3b through the stack's inner nodes and upset the latch at 19 fC; next to n3b they block that path. |

The late clock is one slow stage and two inverters. The slow stage g3d rises at once through a PMOS on g3b (the
branch-3 clock inverter's output) and falls late through an NMOS of 0.30 x 5.0 um, whose gate g3e is an inverter of
GATE of its own, so that the long gate loads neither g3b nor TG3. g3ab = !g3d and g3a = !g3ab give the late clock
sharp edges; g3a is high while GATE is high and for a window after it falls. cg-inv1 is on while g3a is high.
cg-inv2 drives qs only while GATE is low and g3a low (two more devices in its stack, on g3b and GATE), so between
the GATE fall and the late close qs holds TG3's capture by charge, Q is driven from qb only once the resilient cell
has settled, and cg-inv2 never fights TG3 after GATE rises.

The pre-layout ways below were compared on an earlier schematic, whose late clock was g3a = one slow inverter of
g3b (NMOS 0.30 x 6.0 um) and whose cg-inv2 was a plain clocked inverter on g3a and g3ab. On the extracted layout
that schematic made GATE to Q 2.8 times the kit latch's at tt and 3.8 times at ss (kit bench, 2026-12-20): the long
gate slowed g3b, and cg-inv2 fought TG3 until the late clock rose, 0.5 to 0.9 ns after GATE. The two changes
above followed.

## The ways compared

| Way | What regenerates a split capture |
|---|---|
| bridge | the cross-coupled pair of n1 and n3 through the bridged CE_A and CE_B (the schematic) |
| loop | the C-elements' own loop, with the bridges taken out |
| regenerator | the loop, and a private cross-coupled regenerator on n3 enabled only between the GATE fall and the late close |

For each way and corner the study runs the edge bench of `study/edge.py` (D swept across the GATE fall in 10 ps
steps, each split boundary bisected ten times), char/'s setup and pulse-width search at 100 ps slews, and the upset
bench on the nets that the change touches (qb, n3, n3b, the keeper's inner nodes, the branch-3 clock nets and the
pair <n3, qb>), up to 100 fC.

## Results

From `python -m study.latch_prelayout --jobs 4` on 2026-12-20, on the final schematic of the second version
(`cells/sfg_dlhq_1.spice` as committed with this study), without extracted wiring. Edge: the steps of the 10 ps
sweep after which the copies disagree 5 ns after the GATE fall, and the settle margin (cg-inv1's close less the
slowest settle of n3 and n3b over the bisection runs, negative where the split settles after the close). Setup and
pulse in ps at 100 ps slews, from char/'s search, which then watched Q 3.5 ns after the last edge; char/ has
watched 6 ns since, after a turn of Q 3.81 ns after the GATE fall at ss was found on the extracted cell, so these
setup times may be short. Strikes: the least critical charge over the nets listed above and <n3, qb>, both stored
values.

| Way | Corner | Disagreeing steps (rise, fall) | Settle margin, ps (rise, fall) | Setup, ps (rise, fall) | Pulse, ps | Strikes |
|---|---|---|---|---|---|---|
| bridge | tt | 0, 0 | -385, -438 | 227, 198 | 202 | none up to 100 fC |
| bridge | ss | 0, 0 | -2380, -725 | 330, 301 | 291 | none up to 100 fC |
| loop | tt | 0, 0 | -3203, -1322 | 170, 128 | 163 | none up to 100 fC |
| loop | ss | 1 (-160 ps), 1 (-150 ps) | -2351, -2426 | 230, 176 | 218 | none up to 100 fC |
| regenerator | tt | 7 (-170 to -110 ps), 6 (-150 to -100 ps) | -2148, -2256 | 221, 170 | 205 | none up to 100 fC |
| regenerator | ss | no figure: bisection runs still off their rails 5 ns after the GATE fall | no figure | 323, 256 | 301 | none up to 100 fC |

## Choice

The bridge was chosen. It is the only way with no disagreeing step at either corner, and its settle margin at tt
(-385 and -438 ps) is the least negative of the three by a factor of three or more. It costs 57 to 125 ps of setup
and 39 to 73 ps of pulse width against the plain loop. The private regenerator leaves a longer band of disagreeing
steps than the loop at tt and gives no settle figure at ss. No way reaches the positive settle margin that the specification asks for: the split still settles after
cg-inv1 has closed at both corners, which stays on the pending list (`sfg:spec:dlhq_settle_margin`). None of the
three changed a strike on the nets that the change touches up to 100 fC.

The same bench on the extracted layout (the edge bench in `signoff sim`, 2026-12-20) finds 0 steps at tt and 2 at
ss, with the settle margin at -2557 ps at tt. The extracted wiring adds 15 fF to n1 and 29 fF to n3 (the hand
calculation of `tests/test_regeneration.py`), which this study leaves out. Those figures are in
`doc/design_review.rst` and on the pending list.
