# snowfield-guard

Upset-hardened standard cells for IHP SG13G2 on 1.2 V sg13_lv devices. Every cell is a KLayout
PCell written in Python over `klayout.db`, so a user rebuilds a cell from its parameters and
drops it into a block. The library has its own row template, 5.04 um tall with the site
`sfg_core`, described in `doc/template.rst`.

The cells built so far are the inverter `sfg_inv_1`, the tap and end cap `sfg_tap_1`, the fill
cells `sfg_fill_1` and `sfg_fill_2`, and the hardened latch `sfg_dlhq_1`, with the primitive
stages it is built from (transmission gate, clocked inverter, 2- and 3-input C-elements and the
keeper) as PCells of their own. The hardened flip-flop with reset `sfg_dfrbq_1` (described in
`doc/flipflop.rst`) is a PCell too; it is routed on Metal3 as well as Metal2 inside the cell and
takes about two minutes to build. Every other cell,
study, corner and fault of the plan is listed in `signoff/pending` until it is built. A small block of our cells is placed and routed
on our own OpenROAD-flow-scripts platform (`flow/platform`, `flow/block`) to show that the cells
abut in real rows and route.

## Building and testing

Two commands do everything on a fresh machine of the project's kind, from the repository's root:

| Command | What it does |
|---|---|
| `make` | creates `.venv` (klayout, numpy and pytest from `requirements.txt`), then builds into `build/`: GDS from the PCells (`build/gds`), LEF through Magic's `lef write` (`build/lef`), extracted netlists through `signoff extract` (`build/extracted`), Liberty at tt and ss from our own ngspice runs on those netlists (`build/lib`), the kit's sg13g2_dlhq_1 extracted and characterised the same way for the comparison (`build/kit`), Verilog models with specify delays from the Liberty (`build/verilog`), every cell at both ends of its parameter ranges and at the odd multiples of each step next to them (`build/variants`), and the routed block with its merged GDS (`build/block`) |
| `make test` | runs pytest, the kit's DRC deck on every primitive PCell at both ends of its parameter ranges and at the odd values next to them, signoff's drc, abutment, lvs and lef checks on the cells' parameter-range variants, then `signoff run signoff/sfg.toml` whole; it fails when any of them fails |

`make views` copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `cells/`, where
they are committed. signoff's rebuilt check compares the committed views with the built ones.

The machine needs `PDK_ROOT` pointing at the folder that holds `ihp-sg13g2`, `FLOW_HOME` at
OpenROAD-flow-scripts' flow folder, and Magic, ngspice, KLayout, OpenROAD, Yosys and the sign-off
command on its PATH. CI runs `.ci/run`, which checks those and then
runs the two commands.

## Sign-off

The project needs the sign-off command `signoff` (see `signoff help`). `signoff run
signoff/sfg.toml` checks the layouts against the kit's DRC deck, abutment in every pair and flip,
LVS, the LEF abstracts, originality against the kit's cells, the Liberty and Verilog views
against fresh ngspice runs on the extracted netlists, the specification's rows and the committed
views. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list, which is what the library gives until every
cell of the plan is built. `signoff/sfg.limits.toml` is the specification's locked part and is
never edited here.

## Using the PCells in KLayout

The library `SFG` registers when `sfg/library.py` is loaded. In KLayout's editor, run it once as
a Python macro (Macros, Macro Development, then open and run `sfg/library.py`), or start KLayout
with it:

```
klayout -e -rm sfg/library.py
```

The cells then appear under the library `SFG` in the cell browser and in the instance dialog,
where every parameter can be changed. The primitive stages are in the library too, beside the
cells: `sfg_prim_tg` (transmission gate), `sfg_prim_cginv` (clocked inverter), `sfg_prim_c2` and
`sfg_prim_c3` (inverting C-elements of two and three inputs) and `sfg_prim_keeper` (the weak
long-channel keeper), each drawn alone on the row template with every terminal as a Metal1 pin. A parameter out of its range gives an error that names the
parameter and its range, and no layout. From Python:

```python
import klayout.db as db
import sfg.library

layout = db.Layout()
inverter = layout.create_cell("sfg_inv_1", "SFG", {"wn": 0.5, "wp": 0.8})
```

## Why klayout.db

The cells are PCells over `klayout.db` rather than gdsfactory components with ihp-gdsfactory
2.0.1, which is also served. A `klayout.db` PCell is what KLayout's editor places and
re-parameterises, and it is the same code that `make` runs to write the GDS, so the layout a
user makes in the editor is the one that was signed off. The kit's DRC and LVS decks are
KLayout's too. `klayout` installs from PyPI on the project's Python 3.11 with no other package,
while ihp-gdsfactory 2.0.1 is served for Python 3.12 only, with its dependencies left out, and
needs a pinned gdsfactory 9.51 stack beside it. The library draws every shape itself, so it
needs nothing of gdsfactory's routing or component library.

## Layout of the repository

| Folder | Contents |
|---|---|
| `sfg/` | layer map, rule table, row template, drawing helpers, PCell base, the row compiler and band router for cells with many devices, primitive and cell PCells, the `SFG` library, GDS and LEF writers |
| `cells/` | per cell, the schematic written as a SPICE netlist (never taken from the layout) and the generated Verilog model |
| `lef/`, `lib/` | committed LEF and Liberty, each naming its generator |
| `char/` | characterisation benches for combinational cells, latches and flip-flops with a clear, the Liberty writer and the Verilog generator |
| `study/` | the latch's pre-layout benches (`study/latch_prelayout`), and the benches that signoff runs: retention, edge consistency, upset injection (`study/upset.py`, which strikes our latch and the kit's sg13g2_dlhq_1), node spacing from the layout (`study/spacing.py`) and the comparison with sg13g2_dlhq_1 (`study/kit.py`) and the largest voltage across any device (`study/soa.py`); the flip-flop's branch rules (`study/branches.py`) and the wiring count of its stage orders (`study/floorplan.py`) |
| `flow/` | our OpenROAD-flow-scripts platform (`flow/platform`) and the demonstration block (`flow/block`) |
| `signoff/` | `sfg.toml`, the locked `sfg.limits.toml` and the pending list |
| `tests/` | pytest tests, `tests/cases` (our own inputs), `tests/fixtures` (files from elsewhere), `tests/faults` (planted-bug patches) |
| `doc/` | `template.rst`, `design_review.rst`, `ci.rst`, `upset.rst` (the upset study, its tables and the node spacing), `kit.rst` (the comparison with the kit latch), `flipflop.rst` (the flip-flop's design), `devices.rst` (voltages across devices) |
