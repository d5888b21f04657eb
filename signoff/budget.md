# CI Budget

## 1. Scope

This budget counts every simulation that CI runs, with its simulated length,
its rate and its CPU minutes. CI must end within 60 minutes on 2 cores, so all
of CI may spend at most 100 CPU minutes (REDPAL Architecture, section 5.6).
The budget is kept by these counted lengths and never by a timed test. `make
test` prints the CPU time of each sign-off run for information.

## 2. Runs

The table lists the runs of one CI pass. Rates are CPU seconds per simulated
microsecond with one thread, model loads included, measured on the schematic
of `mixer_core` by `signoff sim` at the corners named. The CPU minutes of
`conv`, `bw` and `iip3` are the user time of `signoff sim` over all their
corners. Each fault run reruns the row it targets at that row's corners.

| Run | Cell | Corners | Length each | Rate (CPU s/us) | CPU min |
|---|---|---|---|---|---|
| pytest, with the IIP3 decks and the conv stand-in | none | none | fixed decks | not a rate | 1.9 |
| gallery sign-off | twelve primitives | none | DRC, LVS, extraction, four capacitance benches | not a rate | 0.4 |
| `conv` | mixer_core | 3 | 15 us, 0.3 ns cap | 5.8 | 4.4 |
| `bw` | mixer_core | 3 | 25 us, 0.3 ns cap | 6.1 | 7.6 |
| `iip3`, -25 dBm | mixer_core | 3 | 105 us, 0.3 ns cap | 5.6 | 29.2 |
| `iip3`, -37 dBm | mixer_core | `tt` | 105 us, 0.3 ns cap, reltol 1e-4 | 8.3 | 14.5 |
| `startup` | mixer_core | 3 | 3 cases of 10 us, 0.5 ns cap | 4.8 (`ss_hot`) | 7.2 |
| fault `tia_no_startup`, reruns `startup` | mixer_core | 3 | 3 cases of 10 us | about 4.7 | 7.1 |
| fault `aux_half_width`, reruns `iip3` | mixer_core | `tt` | both levels, 105 us each | 6.9 | 24.2 |
| DAC sign-off | none yet | none | no bench runs yet | not a rate | 0.0 |
| total | | | | | 96.5 |

The `iip3` rows split the 2620 CPU s that the bench took over its three
corners, of which the `tt` run with both levels took 1453 s in the fault's
own run. The pytest and gallery rows are the user and system time of `make
unit` and `make gallery` on this machine. The whole `.ci/run` of the commit
that added the `iip3` and `bw` benches took 97.9 CPU minutes of user time on
a fresh clone (`time bash .ci/run`, with other simulations sharing the
machine), of which 96.0 in the mixer run, against 93.3 counted for it here
before the gallery and pytest rows grew. The rest of the 100 CPU minutes,
about 3.5, cannot hold the
`supply` and `noise` benches, the extraction of the drawn blocks or the DAC.
The second IIP3 level at `ss_hot` and `ff_cold` already runs outside CI for
this reason, and the pending row `plan:budget` names what must change before
those runs land.

## 3. Not yet counted

The benches not yet written are `supply`, `noise` and the DAC's `linearity`
and `carry`. The extracted rates of `mixer_core` and `mixer_top` are not
measured. Each enters this table with its measured rate when it lands, and
the pending row `plan:budget` stands until all of them have.
