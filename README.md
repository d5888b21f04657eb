# REDPAL

REDPAL is a Python library of SKY130 analog layout primitives drawn with
`klayout.db`, and the blocks that prove it. The library draws every device
from the kit's own layer map and design rules, and each drawn cell is judged
by the machine's `signoff` command. Two blocks will be built with it, an FM
I/Q passive mixer for 76 to 108 MHz and a 6-bit current DAC that corrects
the mixer's DC offset. This release holds the library core, the
primitive gallery, the schematic-level study of the mixer's Gm stage and the
mixer core's schematic. The core is judged at every corner for gain, I/Q
order, start-up, IF bandwidth and IIP3, the specification's IIP3 row on the
figure that bounds the fifth-order part, and the guaranteed IIP3 at ff_cold on
the third-order products alone. Each IIP3 figure is also held at its row's limit
plus the band of the bench's simulator setting, and the bench's time points
are held to its fixed grid. The two blocks are configured for sign-off but
not drawn yet, and every part still missing stands in `signoff/pending`.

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
| `make floor` | the `iip3` bench's floor against its cost, the bands of its settings and the bypass lever on `conv` and `bw`, outside CI, about 24 CPU hours, tables in `build/study/`, the band table in `blocks/mixer/benches/iip3_bands.toml` and the design note |
| `make backend` | the mixer core against the same core with ideal TIAs, one TIA alone, the quads' source resistance, the OTA's loop, the compression point and the conv bench at the crossings, outside CI, about 18 CPU hours, tables in `build/study/backend/` |
| `make bench-library` | times `redpal` against the kit's Magic nfet generator on one unit, a 64 x 64 unit array and a 16-finger pair, outside CI, about 9 CPU seconds |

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
| `build/gds/array_nfet_8x8.json` | the placement record of the gallery's unit array, beside its GDS |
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
| `pair_nfet_rows` | NMOS pair in two rows, pattern DABBAD/DBAABD, units of two 2 um by 0.5 um fingers |
| `pair_nfet_odd` | NMOS pair of three units a side drawn as six, pattern DABABABBABABAD, units of two 1 um by 0.5 um fingers |
| `mirror_nfet_1to4` | NMOS current mirror 1:4, pattern DBBABBD, units of two 2 um by 0.5 um fingers |
| `mirror_pfet_122` | PMOS current mirror 1:2:2 in two rows drawn as 2:4:4, pattern DCBABCD/DBCACBD, units of two 2 um by 1 um fingers |
| `array_nfet_8x8` | 8 x 8 `nfet_01v8` units of 0.42 um by 0.15 um in their rings, drains wired by letter A, B, C and E, inside a ring of 36 dummy units |

Each device sits in its own guard ring. The gallery's rows bound each cell's
area, the wiring capacitance imbalance of each pair's drains and gates and
that of the 1:2:2 mirror's two outputs.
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

A pair or a mirror is drawn in two rows with `rows=2` or with a pattern of
two rows such as `"DABBAD/DBAABD"`. The upper row is the lower row turned
half a turn with the matched nets exchanged. A count with an odd member and
no common centroid, such as three units a side or a 1:1 mirror, is drawn as
twice as many units of half the finger width. `current_mirror` takes
`ratios` such as `(1, 4)` or `"1:2:2"`, the units of the reference and of
each output. In its pattern A is the reference and B, C, E and on are the
outputs, since D marks a dummy.

`unit_array` places one unit cell, as a generator returns it, on a fixed
pitch inside a ring of dummy units. A `pattern` gives each unit a letter.
It returns every port of every unit as `P_c_r`, with column and row counted
from the lower left and the ring included. Its `label` port carries that
name as text, so that connectivity extraction can trace each unit, and
`write_placement` stores the record beside the GDS.

Each generator returns the cell and a dictionary of ports. A port holds its
net name, its metal and its box in the cell's own coordinates. `insert`
moves the ports with the instance and puts its `prefix` before every name,
and its `nets` argument gives chosen ports a whole name such as `vss`. The
table lists the ports of each generator.

| Generator | Ports |
|---|---|
| `nfet_01v8`, `pfet_01v8` | `d` drain bus on met2, `g` gate pad on met1, `s` source bus on met1, `b` ring bar on met1 |
| `diff_pair` | `da`, `db` drain buses on met2, `ga`, `gb` gate pads on met1, `s` shared source bus on met1, `b` ring bar on met1 |
| `current_mirror` | `dr` reference drain and shared gate bus on met2, `d1`, `d2` and on output buses on met2, `s` shared source bus on met1, `b` ring bar on met1 |
| `unit_array` | every port P of the unit or dummy at column c and row r as `P_c_r`, the labelled port with a text of its name |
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
| `redpal.primitives` | `diff_pair` and `current_mirror` in one row of units or two, `unit_array`, and their placement records |
| `redpal.cells` | the cells each generator drew, per layout |
| `redpal.views` | ports, top cells with block rings, pin shapes, labels and GDS output |

`make bench-library` draws the same devices with `redpal` and with the kit's
Magic generator `sky130::sky130_fd_pr__nfet_01v8_draw` in one run. The table
gives the CPU seconds per drawing of its second run on this machine. The
`redpal` time is the mean of 20 drawings in one process, without its import.
The Magic time is the difference between runs of 50 and 10 drawings divided
by 40, which removes Magic's start-up.

| Case | `redpal` (CPU s) | Magic (CPU s) | Magic over `redpal` |
|---|---|---|---|
| one nfet unit | 0.0009 | 0.0154 | 17.3 |
| 16-finger pair | 0.0049 | 0.0300 | 6.1 |
| 64 x 64 unit array with its dummy ring | 0.0764 | 0.0141 | 0.18 |

The comparison is not like for like. Magic's pair is one 16-finger device,
since its generator draws no common-centroid pair with dummies, and its array
is one arrayed placement at its own unit's size with no labels, while
`unit_array` builds 17,424 ports and 4,356 labels in Python.

## 7. Own checks and tests

`checks/guard_rings.py` requires every MOS gate to lie inside the innermost
closed tap ring of the right kind drawn in its own cell and strapped in
li1. `gallery/benches/matched_caps.py` reads the extracted netlist for the
gallery's capacitance rows. `blocks/mixer/benches/iip3_post.py` reads the
IIP3 of each mixer path from a coherent FFT of a two-tone run, once from the
IM3 products alone and once with each bounded by five times its IM5
neighbour, refuses a trace whose tones are not where the bench deck puts
them, and prints each figure again less the band of the run's setting, which
it finds in `blocks/mixer/benches/iip3_bands.toml` by the digest of the
netlist that the run simulated, its corner and its setting. A netlist that
the band table does not hold fails the run. `blocks/mixer/benches/bands.py`
holds the band rule of five readings, the comparison of two banded readings
as met, missed or undecided, and the netlist digest.
`blocks/mixer/benches/bw_post.py` interpolates the -3 dB point of each path
from a multitone run, and `blocks/mixer/study/gm_fit.py` fits the Gm stage's
third-order term. The tests in `tests/` cover these, the rule
read-back from the kit's Magic technology file and KLayout deck, the
placement code, the generators, the refused inputs, the usage example of
section 5, each drawn unit's nets read back by connectivity against the
placement record, the unit array's record against its drawn instances and
the trace of each unit to its net by KLayout's connectivity extraction, the
library benchmark's shape counts and failed Magic runs, the IIP3 post
script against polynomials of known a1, a3 and a5 and against ngspice, the
band rule against the recorded five-reading sets and its refusals, the band
table's digest against the netlist built now, the `iip3` bench's quad-gate
timing and its time points against the grid at reltol 3e-6, the
bandwidth post script against RC poles of known frequency, the Gm
stage fit, and the `conv` bench's measurement on a stand-in core of known
gain and phase. `signoff/budget.md` counts the CPU minutes of every CI run.

## 8. Open items

`signoff/pending` holds one row for every failing sign-off item and for
every row, cell, view and fault of the plan that is not built yet. No
release is cut while it holds a row.
