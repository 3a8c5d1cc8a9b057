# Pre-layout benches of sfg_dlhq_1

These benches simulate the hand-written schematic `cells/sfg_dlhq_1.spice` before there is a layout. They
check the function, the closing order of the branch-3 clocks (design review finding 5), retention in hold,
and the rise and fall match of D to Q and GATE to Q. Decks use the kit's models, options and start-up file
through `char/spice.py`, one thread and one run folder per ngspice session, at tt (1.20 V, 25 C) and ss
(1.08 V, 125 C).

    python -m study.latch_prelayout [--jobs N] [--corner tt]

Each session runs in `build/latch_prelayout/BENCH-CORNER/` with its own copy of the schematic, and all
figures go to `build/latch_prelayout/results.json`. The figures below come from one such run on 2026-12-20
(34 benches, 8 workers, about 13 minutes of wall time) on the schematic of 78 devices.

## Sizing choices

| Stage | Choice |
|---|---|
| TG1, TG2, TG3, CE_A, C3, cg-inv1, cg-inv2 | widest devices of the band (NMOS 0.50 um, PMOS 0.76 um) |
| CE_B, CE_C, TG4, TG5, inverters n1b and n2b | 0.30 and 0.46 um, to keep n3 light and the fight at closing small |
| output inverter | two fingers each side, 2 x 0.50 um and 2 x 0.76 um |
| input inverter of branch 3, clock inverter g3 | 0.39/0.76 um and 0.30/0.76 um, which set the rise and fall match |
| n3b keeper | 0.30/1.0 um, the weakest single device the rules allow |
| cg-inv1 clock (g3a, g3ab) | two extra stages ahead of the plain pair, one rising through four PMOS in series and one falling through four NMOS in series |

The extra stages of the cg-inv1 clock are asymmetric, so cg-inv1 closes late when GATE falls and still
opens early when GATE rises. Three devices in series gave only 51 ps of margin at tt, and five or six
narrow the window below by one or two steps only.

The TG3 and cg-inv2 clock has no delay. Delaying it by the same two slow stages (variant `late_tg3`)
lets cg-inv2 take qs from a settled qb, but TG3 then stays open after TG1 and TG2 close, so D passes to
Q for another 0.3 to 0.6 ns and Q pulses back. It also adds 71 ps (tt) and 115 ps (ss) to GATE to Q.
With the plain clock, cg-inv2 fights TG3 only when D has changed within the clean setup time, so that
setup time is the one to publish.

## Function, delays and capture window

The sequence bench (`function-*`) writes both values through the open latch, toggles D in hold at both
stored values, and reopens the latch. Q and every storage node pass every check at both corners. Delays
are at an input slew of 100 ps (20 to 80%) and 10 fF.

| Figure | tt | ss |
|---|---|---|
| D to Q, rise / fall (ps) | 165.5 / 167.2 | 247.2 / 246.7 |
| GATE to Q, rise / fall (ps) | 202.3 / 201.2 | 305.5 / 300.9 |

The window bench (`window-rise-*`, `window-fall-*`) moves D across the falling GATE in 20 ps steps and then
in 5 ps steps wherever the outcome changes, and judges the state 3 ns (tt) or 5 ns (ss) after the edge.
"Captured" means the new value ends in every copy, "clean" means also that Q moved once without a pulse
past 10% of VDD. Times are from GATE at 50% to D at 50%.

| D | Corner | Setup, captured (ps) | Setup, clean (ps) | Hold, clean (ps) | 5 ps steps with copies apart |
|---|---|---|---|---|---|
| rising | tt | 55 | 240 | -10 | 3 |
| falling | tt | 125 | 390 | -60 | 3 |
| rising | ss | 95 | 370 | -20 | 6 |
| falling | ss | 180 | 555 | -95 | 4 |

Between the captured and the clean setup, TG3 has passed the new D to Q, but qb still holds the old value
when cg-inv2 opens, so Q pulses back until C3 flips qb.

## Closing order (finding 5)

The margin bench (`margin-*`) times the clock nets from GATE falling through 50%. TG1 and TG2 close when g1
and g2 fall through 50%, and cg-inv1 when g3a does. The CE_A plus cg-inv1 delay is the worse of both D edges,
from the later of n1 and n2 to n3b, with GATE high. The strict margin takes g1 and g2 at 10% and g3a at 90%.

| Figure (ps) | tt | ss |
|---|---|---|
| TG1 and TG2 close | 104 | 141 |
| TG3 closes, cg-inv2 opens | 114 | 157 |
| cg-inv1 closes | 493 | 779 |
| CE_A plus cg-inv1 | 204 | 309 |
| margin beyond that delay | 185 | 329 |
| strict margin | 155 | 282 |

The window bench still finds 3 to 6 steps of 5 ps in which the copies disagree at the end of the window.
These are D edges that leave n1 and n2 part-way when TG1 and TG2 close. TG4 and TG5 then connect them to
the old n1a and n2a, and the resilient cell sits near mid-rail for up to 1 ns (ss) before it settles on
the new value, after cg-inv1 has closed. n3b and qb keep the old value, and qb floats because C3's inputs
disagree. Leakage in C3 favours the new value, so the copies agree again only after microseconds. More
delay only narrows this window, and larger CE_B, CE_C, TG4 and TG5 widened it.

## Retention

The retention bench (`retention-*`) writes each value, closes the latch, sets D to each level, saves every
node voltage, and runs the DC operating point from there. Every storage node and Q stays within 0.0003%
(tt) and 0.0042% (ss) of its rail, against the 10% limit. Without the keeper (variant `no_keeper`), n3b
holding 0 (Q = 1) settles at 67% of VDD at tt and 88% at ss, so the keeper is needed.

The keeper must carry cg-inv1's off leakage with n3b 10% of VDD from its rail. The `keeper-*` bench gives
these currents at ss.

| Path | Current at ss |
|---|---|
| keeper NMOS, 0.30/1.0 um, Vgs = 1.08 V, Vds = 0.108 V | 5.2 uA |
| keeper PMOS, 0.30/1.0 um, same bias | 1.8 uA |
| two off PMOS of cg-inv1 in series, 0.76 um, 1.08 V across | 151 pA |
| two off NMOS of cg-inv1 in series, 0.50 um, 1.08 V across | 18 pA |

In its linear region the keeper NMOS conducts 5.2 uA / 0.108 V = 48 uS, so the 151 pA of the PMOS stack
moves n3b by 151 pA / 48 uS = 3.1 uV, which is 0.0003% of VDD. The operating point shows 0.0004%. The keeper
PMOS gives 1.8 uA / 0.108 V = 16 uS against the NMOS stack. The operating point shows 45 uV there, so about
0.7 nA leaks from n3b in all, still 2,400 times less than the keeper gives at the 10% point.

## Rise against fall

The match bench (`match-*`, `match-grid-*`) measures both arcs from a ramp of the given slew into a plain
load.

| Figure (%) | tt | ss |
|---|---|---|
| D to Q mismatch at 100 ps, 10 fF | 1.01 | 0.17 |
| GATE to Q mismatch at 100 ps, 10 fF | 0.55 | 1.51 |
| D to Q, worst on the grid | 5.06 | 3.56 |
| GATE to Q, worst on the grid | 2.66 | 2.36 |

The worst D to Q point is at 300 ps and 40 fF, where the rise is slower. The narrow NMOS of the branch-3
input inverter sets the balance at 100 ps, and it shifts the switching point, so the balance moves with
the input slew. A second PMOS finger in TG3 with a 0.45 um NMOS in that inverter kept the grid within 4.6%
at tt but put GATE to Q at ss 2.5% apart.

## Strikes on qb

A short scratch check, which is not kept here because strikes belong to the upset study, used the
double-exponential pulse of that study (0.1 ps rise, 3 ps fall) in hold. It found that a strike of 15 to 20 fC (tt) or 10 to 15 fC (ss) on qb alone leaves qb and n3b both wrong. While C3
restores qb, the keeper (up to 36 uA with its NMOS fully on at tt) has already moved n3b past C3's
threshold, so C3 stops driving and Q stays wrong. No single device within the rules is weak enough for
100 fC. The variant `c_keeper` makes the keeper an inverting C-element of qb and n3 (two 0.30/1.0 um
devices in series each side). It kept Q and recovered every node after 100 fC on qb, on n3b and on the
pair n3 and qb, at both corners and values, and holds retention within 0.0033%. n3b then floats when the
resilient cell settles late, so the window bench finds more disagreeing steps (9 and 3 at tt, 15 and 5 at
ss).
