# CI Budget

## 1. Scope

This budget counts every simulation that CI runs, with its simulated length,
its rate and its CPU minutes. CI must end within 60 minutes on 2 cores, so all
of CI may spend at most 100 CPU minutes (REDPAL Architecture, section 5.6).
The mixer's own run should take at most 60 of them. The budget is kept by
these counted lengths and never by a timed test. `make test` prints the CPU
time of each sign-off run for information.

## 2. Runs

The table lists the runs of one CI pass. The CPU seconds of each bench run
come from the study runs of FM I/Q Passive Mixer Design Note, sections 5.8
and 7.8, which run the same decks on the schematic of `mixer_core` with one
thread, model loads included. Each fault run reruns the row it targets at
that row's corners. The pytest row is the elapsed time of `make unit` in the
CI run of the first commit of this change, and the gallery row is the
gallery's `signoff run` in the eight-core run of section 3.

| Run | Cell | Corners | Length each | CPU s each | CPU min |
|---|---|---|---|---|---|
| pytest, with the IIP3 decks, the short grid runs, the gate timing and the conv stand-in | none | none | fixed decks | not a rate | 1.9 |
| gallery sign-off | twelve primitives | none | DRC, LVS, extraction, four capacitance benches | not a rate | 0.4 |
| `conv`, bypass | mixer_core | 3 | 15 us, 0.3 ns cap | 110 to 125 | 6.0 |
| `bw`, bypass | mixer_core | 3 | 25 us, 0.3 ns cap | 222 to 236 | 11.5 |
| `iip3` | mixer_core | 3 | 105 us on a 0.1 ns grid, 1.00 M points | 928, 834, 911 | 44.6 |
| `startup` | mixer_core | 3 | 3 cases of 10 us, 0.5 ns cap | about 234 | 11.7 |
| fault `tia_no_startup`, reruns `startup` | mixer_core | 3 | 3 cases of 10 us | about 204 | 10.2 |
| fault `aux_half_width`, reruns `iip3_guarantee_ff_cold` | mixer_core | `ff_cold` | 105 us on a 0.1 ns grid | 930 | 15.5 |
| DAC sign-off | none yet | none | no bench runs yet | not a rate | 0.0 |
| total | | | | | 101.8 |

The `iip3` corners are `tt`, `ss_hot` and `ff_cold` in that order, and
their runs and the fault's are the band study's own runs of the core as
drawn now (FM I/Q Passive Mixer Design Note, section 5.8). Every run of
this table ran beside up to sixteen other runs on eight cores, and the
`conv` runs took 110 to 125 CPU s there against 74 to 89 CPU s for the
second core beside up to nine, so the count holds that crowding as well as
the rates. The mixer's run is counted at 99.5 CPU minutes, of which `iip3` and its
fault take 60.1.

## 3. Measured runs

The table gives `time bash .ci/run` on fresh clones with an empty HOME. The
eight-core run had the machine to itself and is of commit
f2f4ba4, the first of this change, whose benches, decks and tests are those
of the change. Its `signoff run` of the mixer failed only for the row
`mixer:spec:iip3_guarded/schematic`, which that commit's `signoff/pending`
did not list yet. The two-core run is of commit 535a4b6, pinned to cores 0
and 1 with `taskset -c 0,1`, while the pytest run of section 2 used core 4.

| Run | Cores | CPU min, all of CI | CPU min, mixer's run | Elapsed (min) | Mixer's bench and fault stages (s elapsed) |
|---|---|---|---|---|---|
| eight cores | 8 | 72.5 | 68.6 | 22.6 | 656, 566 |
| two cores | 2 | 70.3 | 68.1 | 37.5 | 1492, 642 |

Both runs passed. On two cores CI ends 22.5 minutes inside its 60. The
mixer's run measures 4.4 to 4.9 CPU minutes above its count. The count takes
each deck's own ngspice time from the study, while the measure also holds
the sign-off command's netlisting, post scripts and the fault's copy of the
project.

## 4. Over the aim

The mixer's run is counted at 99.5 CPU minutes against the 60 it should
take, so it misses by 39.5. All of CI is counted at 101.8 against 100. The
counts of the core as drawn now were taken beside up to sixteen other runs,
and the second core's counts, beside up to nine, came to 76.5 and 78.4.
The measured runs of section 3 are of the first core, at 68.6 and 72.5 CPU
minutes. The `iip3` bench at
`tt` and its fault moved from the 1/30 ns grid to the 0.1 ns grid and saved
about 32 CPU minutes. The outer corners moved from the 0.25 ns grid to the
0.1 ns grid and cost about 10 CPU minutes more, because at `ff_cold` the
0.25 ns grid does not clear its row at the limit plus the band, and at
`ss_hot` neither grid does and the 0.1 ns grid has the smaller band (FM I/Q
Passive Mixer Design Note, section 5.8).

The cuts that remain are these.

1. The `tia_no_startup` fault on a start-up row at `tt` alone saves about
   4.7 CPU minutes.
2. `ss_hot` on the 0.25 ns grid saves about 4.8 CPU minutes and reads a band
   of 4.62 dB against 3.26 dB, where neither clears the row.
3. The `aux_half_width` fault on a row of the Gm stage's own two-tone IIP3
   at `tt`, which REDPAL Architecture, section 8, asks for once the core's
   band swallows the fault's drop, costs a few CPU minutes against 9.7.

## 5. Not yet counted

The table counts the benches not yet written at the rates of REDPAL
Architecture, section 5.6, on the schematic. The `supply` length is that
section's settling and 20 LO periods, taken as 2 us, at the core's 5.6 CPU s
per us with the pulse gates and the divide-by-4's 10 CPU s per us, with
3.5 s of model load.

| Run | Cell | Corners | Length each | CPU s each | CPU min |
|---|---|---|---|---|---|
| `noise`, shortest window | mixer_core | `tt` | 105 us, one trnoise source | 1320 to 1740 | 22 to 29 |
| `supply` | mixer_top | 3 | 2 us | about 35 | 1.7 |
| DAC `linearity` and `carry` | dac_top | 3 | mismatch samples and carry codes | not a rate | about 25 |
| total | | | | | 49 to 56 |

With them CI reaches 151 to 158 CPU minutes on the schematic as counted,
before any extraction, against 100. The 97.7 minutes left after pytest and
the gallery cannot hold the 149 to 156 minutes of simulation, so no
extraction factor fits and the schematic counts alone miss the budget by
51 to 58 CPU minutes.

The core as drawn now has its own band table, and its bench runs the 0.1
ns grid at every corner, as counted in section 2. Its bands are 14.4, 10.8
and 3.9 dB at `tt`, `ss_hot` and `ff_cold`, and the guarded rows miss at
`tt`, so no cheaper grid is open to it (FM I/Q Passive Mixer Design Note,
sections 5.8 and 7.4).

The extracted rates of `mixer_core` and `mixer_top` are not measured. The
pending row `plan:budget` stands until each bench is counted at its
measured rate and the whole fits.
