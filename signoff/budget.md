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
come from the study runs of FM I/Q Passive Mixer Design Note, sections 5.4
to 5.6, which run the same decks on the schematic of `mixer_core` with one
thread, model loads included, beside up to seven other runs on eight cores.
Each fault run reruns the row it targets at that row's corners. The pytest
row is the user and system time of `make unit`, and the gallery row keeps
the figure of the commit that last changed it.

| Run | Cell | Corners | Length each | CPU s each | CPU min |
|---|---|---|---|---|---|
| pytest, with the IIP3 decks, the gate timing and the conv stand-in | none | none | fixed decks | not a rate | 1.8 |
| gallery sign-off | twelve primitives | none | DRC, LVS, extraction, four capacitance benches | not a rate | 0.4 |
| `conv`, bypass | mixer_core | 3 | 15 us, 0.3 ns cap | 74 to 89 | 4.1 |
| `bw`, bypass | mixer_core | 3 | 25 us, 0.3 ns cap | 136 to 153 | 7.2 |
| `iip3` at `tt` | mixer_core | 1 | 105 us on a 1/30 ns grid, 3.0 M points | 1551 | 25.9 |
| `iip3` at `ss_hot` and `ff_cold` | mixer_core | 2 | 105 us on a 0.25 ns grid, 0.40 M points | 247, 260 | 8.5 |
| `startup` | mixer_core | 3 | 3 cases of 10 us, 0.5 ns cap | about 144 | 7.2 |
| fault `tia_no_startup`, reruns `startup` | mixer_core | 3 | 3 cases of 10 us | about 142 | 7.1 |
| fault `aux_half_width`, reruns `iip3` | mixer_core | `tt` | 105 us on a 1/30 ns grid | 1558 | 26.0 |
| DAC sign-off | none yet | none | no bench runs yet | not a rate | 0.0 |
| total | | | | | 88.2 |

The `startup` rows keep the figures of the commit that added that bench,
since neither deck changed.

The whole `.ci/run` of this change took 85.4 CPU minutes of user and system
time on a fresh clone, with no other run on the machine (`time bash
.ci/run`), and 49.8 minutes elapsed on eight cores. The mixer's `signoff
run` took 83.3 of them (4978 s user and 22 s system). Its bench and fault
stages took 1485 and 1435 s elapsed, each set by its one-thread `iip3` run
at `tt`.

## 3. Over the aim

The mixer's run is counted at 86.0 CPU minutes and measured at 83.3 against
the 60 it should take, and the whole of CI at 88.2 and 85.4 against 100. The
two runs at `tt` on the 1/30 ns grid take 51.9 of them, the guarantee row's
and its fault's. Neither can move to a cheaper grid, since no grid coarser
than 1/30 ns reads within 0.5 dB of a finer one at `tt` (FM I/Q Passive
Mixer Design Note, section 5.4). What is left to cut is named in the pending
row `plan:budget`.

## 4. Not yet counted

The benches not yet written are `supply`, `noise` and the DAC's `linearity`
and `carry`. The extracted rates of `mixer_core` and `mixer_top` are not
measured. Each enters this table with its measured rate when it lands, and
the pending row `plan:budget` stands until all of them have.
