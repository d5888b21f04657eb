# CI Budget

## 1. Scope

This budget counts every simulation that CI runs, with its simulated length,
its rate and its CPU minutes. CI must end within 60 minutes on 2 cores, so all
of CI may spend at most 100 CPU minutes (REDPAL Architecture, section 5.6).
The budget is kept by these counted lengths and never by a timed test. `make
test` prints the CPU time of each sign-off run for information.

## 2. Runs

The table lists the runs of one CI pass. Rates are CPU seconds per simulated
microsecond with one thread, measured on the schematic of `mixer_core` by
`signoff sim` at the corner named. The fault run is counted from the whole
mixer run's CPU time less its benches.

| Run | Cell | Corners | Length each | Rate (CPU s/us) | CPU min |
|---|---|---|---|---|---|
| pytest, with the IIP3 decks and the conv stand-in | none | none | fixed decks | not a rate | 1.0 |
| gallery sign-off | seven primitives | none | DRC, LVS, extraction, two capacitance benches | not a rate | 0.2 |
| `conv` | mixer_core | 3 | 15 us, 0.1 ns cap | 8.0 (`tt`) | 6.0 |
| `startup` | mixer_core | 3 | 3 cases of 10 us, 0.5 ns cap | 4.8 (`ss_hot`) | 7.2 |
| fault `tia_no_startup`, reruns `startup` | mixer_core | 3 | 3 cases of 10 us | about 4.7 | 7.1 |
| DAC sign-off | none yet | none | no bench runs yet | not a rate | 0.0 |
| total | | | | | 21.5 |

The mixer run measured 20.3 CPU minutes in all on this machine (`time signoff
run signoff/mixer.toml`, user time), which the rows above add up to with the
model loads. The rest of the 100 CPU minutes, about 78, is left for the
`iip3`, `bw`, `supply` and `noise` benches, the extraction of the drawn
blocks and the DAC.

## 3. Not yet counted

The benches not yet written are `iip3`, `bw`, `supply`, `noise` and the DAC's
`linearity` and `carry`. Each enters this table with its measured rate when it
lands, and the pending row `plan:budget` stands until all of them have.
