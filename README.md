# REDPAL

REDPAL is a Python library of SKY130 analog layout primitives drawn with
`klayout.db`, and the blocks that prove it. The library draws every device
from the kit's own layer map and design rules, and each drawn cell is judged
by the machine's `signoff` command. Two blocks will be built with it, an FM
I/Q passive mixer for 76 to 108 MHz and a 6-bit current DAC that corrects
the mixer's DC offset. This release holds the library core, the
primitive gallery, the schematic-level study of the mixer's Gm stage and the
mixer core's schematic, judged for gain, I/Q order and start-up at every
corner. The
two blocks are configured for sign-off but not drawn yet, and every part
still missing stands in `signoff/pending`.

## 1. Commands

A fresh machine needs two commands, run from the repository's root.

| Command | What it does |
|---|---|
| `make` | installs the `redpal` package and pytest, draws every gallery layout and runs `signoff run` on every configuration |
| `make test` | runs the unit tests, then `signoff run` on the gallery, the mixer and the DAC, printing each run's CPU time |

`make test` fails when a sign-off run ends in `SIGNOFF FAIL` or `SIGNOFF ERROR`.
CI runs it through `.ci/run`, which installs what it uses, sets an empty
HOME and prints `signoff/pending` at the end. Smaller targets are listed in
the table below.

| Target | What it does |
|---|---|
| `make setup` | `pip install -e .[test]` into `$PYTHON_EXE` |
| `make gds` | draws the gallery into `build/gds/` |
| `make check-guard-rings` | runs `checks/guard_rings.py` on the gallery GDS |
| `make gallery`, `make mixer`, `make dac` | one `signoff run` each |
| `make unit` | pytest alone |
| `make study` | the mixer's Gm stage study, outside CI, about three CPU hours, tables in `build/study/` |

## 2. Tools the project needs

The table lists what must be on the machine. `.ci/run` stops with a message
when one of the tools is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC in KLayout and Magic, LVS with Magic and Netgen, extraction, benches and planted faults |
| Magic, Netgen, ngspice, KLayout | driven by `signoff` |
| Python 3 with `klayout` and `numpy` (`$PYTHON_EXE`) | the library, the gallery scripts and the own checks |
| the sky130A kit under `$PDK_ROOT` | layer map, design rules and device models |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has failing items, each listed in `signoff/pending`, and is
not signed off.

## 3. What comes out

Every output lands in `build/`, which is never committed.

| Path | Contents |
|---|---|
| `build/gds/CELL.gds` | one GDS per gallery cell, pins and labels on metal in the top cell |
| `build/signoff/NAME/report.json` | the verdict, figures and items of a sign-off run |
| `build/signoff/NAME/spec/table.md` | the specification table of the run |

## 4. Gallery

The gallery signs off each primitive as drawn (`signoff/gallery.toml`). The
table lists its cells, each with a layout script and a hand-written SPICE
schematic of the same name in `gallery/`.

| Cell | Primitive |
|---|---|
| `nfet_min` | `nfet_01v8`, W 0.42 um, L 0.15 um, one finger |
| `nfet_f4` | `nfet_01v8`, four fingers of 1 um by 0.5 um, one dummy finger at each end |
| `nfet_stack` | `nfet_01v8`, two fingers of 1 um by 0.15 um, every port stacked to met4 |
| `pfet_min` | `pfet_01v8`, W 0.42 um, L 0.15 um, one finger |
| `pfet_f6` | `pfet_01v8`, six fingers of 2 um by 0.15 um, one dummy finger at each end |
| `pair_nfet` | NMOS pair in pattern DABBAD, units of two 2 um by 0.5 um fingers, inside a block ring |
| `pair_pfet` | PMOS pair in pattern DABABBABAD, units of two 5 um by 1 um fingers |

Each device sits in its own guard ring. The gallery's rows bound each cell's
area and the wiring capacitance imbalance of each pair's drains and gates.
The planted fault `drop_pair_ring` removes the pair's own ring and must be
caught by `checks/guard_rings.py`.

## 5. Using the library

A layout script imports `redpal`, draws primitives into one layout, places
them in a top cell and writes the GDS. The example below draws an nfet and a
PMOS pair side by side, each in its own guard ring, closes a block ring
around both, and labels every port. A test runs it as written.

```python
import redpal

layout = redpal.new_layout()
top = layout.create_cell("amplifier")

# one nfet and one PMOS pair, each drawn in its own ring
nfet, nfet_ports = redpal.nfet_01v8(layout, width=1000, length=150, fingers=4, dummies=1)
pair, pair_ports = redpal.diff_pair(layout, "pfet_01v8", width=2000, length=500, units=2)

# place them side by side, with prefixed net names
ports = {}
ports.update(redpal.insert(top, nfet, nfet_ports, prefix="m1_"))
ports.update(redpal.insert(top, pair, pair_ports, origin=(nfet.bbox().right + 2000, 0),
                           prefix="pair_"))

# outer ring, pins and labels, GDS
redpal.block_ring(top, "p")
redpal.add_pins(top, ports)
redpal.write_gds(top, "amplifier.gds")
```

Every size is an integer in nm on the kit's 5 nm grid. `width` is the width
of one finger, so an nfet of four 1 um fingers has a total width of 4 um.
`length` is the gate length. `units` counts the units of each pair device,
where a unit is two fingers around one drain, and `dummies` counts the
dummy fingers or units at each end. A pair can be given a `pattern` such as
`"DABBAD"` in place of `units` and `dummies`.

Each generator returns the cell and a dictionary of ports. A port holds its
net name, its metal and its box in the cell's own coordinates. `insert`
moves the ports with the instance and puts its `prefix` before every name,
and its `nets` argument gives chosen ports a whole name such as `vss`. The
table lists the ports of each generator.

| Generator | Ports |
|---|---|
| `nfet_01v8`, `pfet_01v8` | `d` drain bus on met2, `g` gate pad on met1, `s` source bus on met1, `b` ring bar on met1 |
| `diff_pair` | `da`, `db` drain buses on met2, `ga`, `gb` gate pads on met1, `s` shared source bus on met1, `b` ring bar on met1 |
| `block_ring` | one port, the ring's bottom bar on met1 |

A generator draws a cell once per layout and parameter set, and a second
call returns the same cell. A bad input raises a `ValueError` subclass
that quotes the value, and nothing is drawn. A layout that already holds a
cell of the generator's name that `redpal` did not draw in it, for example
one read from GDS, raises `CellError` naming the cell.

The library reads `PDK_ROOT` at import and raises `TechError` naming the
variable when it is unset. The Makefile sets it to `/opt/pdk` when it is
unset. The Makefile and `.ci/run` run Python as `$PYTHON_EXE`, or
`python3` when that is unset.

## 6. Library

The table lists the modules of the `redpal` package.

| Module | Provides |
|---|---|
| `redpal.tech` | kit layers read from `$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp` |
| `redpal.rules` | design rules under the kit's names, in nm |
| `redpal.contacts` | contact and via arrays, via stacks from li1 to met4 |
| `redpal.devices` | `nfet_01v8` and `pfet_01v8` of any legal W, L and finger count, with dummy fingers |
| `redpal.guard_ring` | closed p+ and n+ tap rings, strapped in li1 and met1 |
| `redpal.place` | letter patterns, exact common centroids, placement records |
| `redpal.primitives` | `diff_pair` and its placement record |
| `redpal.cells` | the cells each generator drew, per layout |
| `redpal.views` | ports, top cells with block rings, pin shapes, labels and GDS output |

## 7. Own checks and tests

`checks/guard_rings.py` requires every MOS gate to lie inside the innermost
closed tap ring of the right kind drawn in its own cell and strapped in
li1. `gallery/benches/matched_caps.py` reads the extracted netlist for the
gallery's capacitance rows. `blocks/mixer/benches/iip3_post.py` reads the
IIP3 of each mixer path from a coherent FFT of a two-tone run,
`blocks/mixer/benches/bw_post.py` interpolates the -3 dB point of each path
from a multitone run, and `blocks/mixer/study/gm_fit.py` fits the Gm stage's
third-order term. The tests in `tests/` cover these, the rule
read-back from the kit's Magic technology file and KLayout deck, the
placement code, the generators, the refused inputs, the usage example of
section 5, the IIP3 post script against hand values and ngspice, the
bandwidth post script against RC poles of known frequency, the Gm
stage fit, and the `conv` bench's measurement on a stand-in core of known
gain and phase. `signoff/budget.md` counts the CPU minutes of every CI run.

## 8. Open items

`signoff/pending` holds one row for every failing sign-off item and for
every row, cell, view and fault of the plan that is not built yet. No
release is cut while it holds a row.
