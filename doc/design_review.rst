.. ----------------------------------------------------------------------
.. design_review.rst     REDPAL design-review findings and their cover
.. ----------------------------------------------------------------------

==========================
REDPAL Design-Review Table
==========================

1. Scope
========

This document keeps the project's design-review table that REDPAL
Architecture asks for in section 9. It lists each finding of Design Review
of the Architecture (sections 2 and 3) with its failing case, its severity,
the fix in the plan and the test or run that covers it. Section 3 below adds
the cases of a later review of the plan (section 4 of that document),
section 4 the findings of the review of the study and library issues
(section 5 of that document), section 5 the findings about the ``iip3``
bench among the probes of the first core and the review that followed them
(sections 6 and 7 of that document), section 6 the findings of the
review after the IIP3 measurement (section 8 of that document),
section 7 the findings about the core's back end from the same probes, and
section 8 the findings about the Gm stage's bias check and its half-width
fault from the review of the next six issues (section 7 of that
document).

A part that is not built yet is named by its row in ``signoff/pending``, the
list of open items that CI prints (REDPAL Architecture, section 9).

2. Findings DR-1 to DR-19
=========================

2.1 Severity
------------

Severity takes the four grades of Design Review of the Architecture,
section 2, which are blocks release, breaks a row, costs a redesign and
minor. DR-29 of section 4 below carries the grade its review gave, breaks
an acceptance item.

2.2 Findings
------------

The table gives each finding with the case that fails, the fix in REDPAL
Architecture and what covers it in this tree.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At probe rates, the IIP3 corners, their fault rerun, a ``conv`` run on a
       top that holds both DACs and the DAC runs already reach about 100 CPU
       minutes before DRC, LVS or extraction start.
     - blocks release
     - DACs stay out of the mixer benches. The current row moves to the short
       ``supply`` bench on the top, gain stays on the core, and every CI run is
       counted in a budget.
     - ``signoff/budget.md`` counts the runs that exist, 65.6 CPU minutes,
       of which the IIP3 corners and their fault rerun take 38.1, and the
       benches not yet written at their probe rates. Pending row
       ``plan:budget``, since with them CI does not fit.
   * - DR-2
     - Five hundred DC-biased DAC devices beside the 42-device core raise its
       cost from 3 to 40 CPU s per simulated microsecond.
     - blocks release
     - The DACs form a block of their own, and the mixer brings the TIA
       inputs out as pins.
     - Not built yet. Pending row ``plan:mixer:run:rates``.
   * - DR-3
     - A periodic PWL replay of the LO makes every point a breakpoint, at 25
       s/us against 5.2 s/us with pulse sources.
     - blocks release
     - The core's benches drive the quad gates with trapezoidal pulses at the
       worst end of the LO envelope, and the generator is held to that
       envelope on the ``supply`` bench (see DR-15).
     - Not built yet. Pending rows ``plan:mixer:spec:lo_duty``,
       ``plan:mixer:spec:lo_gap``, ``plan:mixer:spec:lo_edge`` and
       ``plan:mixer:run:top_vs_core``.
   * - DR-4
     - A noise figure to +-1 dB at 50 kHz needs about 0.8 ms of simulated
       time, 33 to 67 CPU minutes per corner, at three corners.
     - blocks release
     - The bench states its accuracy and derives its window from it. CI runs
       tt only, and the long run is taken outside CI.
     - Not built yet. Pending rows ``plan:mixer:stretch:nf`` and
       ``plan:budget``.
   * - DR-5
     - IM3 of -54 dBc at 70 kHz and -58 dBc at 160 kHz at -25 dBm gives +2 dBm,
       which fails. The weaker side alone gives +4 dBm, which passes.
     - breaks a row
     - IIP3 comes from the stronger IM3 side, each side referred through its
       own IF gain.
     - ``blocks/mixer/benches/iip3_post.py`` and its tests in
       ``tests/test_iip3_post.py``, which take unequal IM3 sides in both
       orders and unequal paths and levels in both orders.
   * - DR-6
     - A pole at 290 kHz is 0.49 dB down at 100 kHz, so a -3 dB point referred
       to the 100 kHz gain reads 322 kHz and passes a failing design.
     - breaks a row
     - Bandwidth is found against the maximum in-band gain at the lowest IF
       offset.
     - ``blocks/mixer/benches/bw_post.py`` and its tests in
       ``tests/test_bw_post.py``, where a 290 kHz pole reads 297.8 kHz and
       fails the row. The ``bw`` bench on ``mixer_core`` takes its lowest
       offset at 50 kHz and reads 328.3 kHz at worst, at ``ss_hot``.
   * - DR-7
     - An exactly linear switched mixer shows false IM3 at -68 dBc with a 1 ns
       maximum step. A +3 dBm IIP3 at -24 dBm input needs -54 dBc read to
       1 dB.
     - breaks a row
     - Every IM3 deck limits the maximum time step to 0.3 ns or less.
     - The linear switched-mixer deck ``tests/cases/iip3/linear_gm.sp``, run
       by ``tests/test_iip3_post.py``, whose false IM3 must stay below -96
       dBc at -37 dBm with a 0.3 ns maximum step. Its ideal S switches need
       0.3 ps LO edges to get there, because an S switch changes state at
       the first time point past its threshold. The study's own two-tone
       deck uses conductance switches, whose false IM3 read about -186 dBc.
       On ``mixer_core`` the bench runs one level of -25 dBm on the fixed
       0.1 ns grid at every corner, whose bands FM I/Q Passive Mixer Design
       Note, section 5.8, gives (DR-31, DR-43, DR-45).
   * - DR-8
     - One MSB unit moved by 70 um shifts the 31/32 DNL by about 0.001 LSB
       against a spread of 0.1 LSB. A patch on the pattern only crashes the
       generator's own centroid test.
     - blocks release
     - The fault is planted after the generator's test and caught by
       ``checks/centroids.py``. The DNL shift is computed in the DAC's
       ``design.md`` and listed.
     - Not built yet. Pending rows ``plan:dac:check:centroids`` and
       ``plan:dac:faults:msb_out_of_centroid``.
   * - DR-9
     - With one shared input DC, the two gate-source drops are 1.32 V at ss
       85 C and 1.71 V at ss -40 C, against a 1.62 V supply that must also
       hold the tail and cascode devices.
     - costs a redesign
     - The NMOS and PMOS inputs get separate DC bias through input
       capacitors, and the headroom of every stack is summed at the
       slow-cold crossing before the study.
     - The headroom table of FM I/Q Passive Mixer Design Note, section 2.5, from
       ``study.py headroom`` at ``ss_hot`` and at ss, 1.62 V, -40 C. The
       crossings with the mixer's own benches are not run yet. Pending row
       ``plan:mixer:run:crossings``.
   * - DR-10
     - Inside a block-level p+ ring, a Gm pair without its own ring still has
       its gates in a closed strapped ring, so the check passed. Two rings
       that share a tap bar merged into one shape.
     - blocks release
     - The check works cell by cell against the innermost ring of the
       device's own primitive cell, and finds rings as holes of the merged
       tap shape.
     - ``tests/test_guard_rings.py``, with cases drawn by
       ``tests/cases/guard_ring_cases.py``, and the gallery fault
       ``drop_pair_ring`` in ``signoff/gallery.toml``. The mixer's own ring
       fault is not built yet. Pending row ``plan:mixer:fault:guard_ring``.
   * - DR-11
     - The KLayout deck ``sky130A_mr.drc`` names metal rules ``m1.x`` and has
       no line for poly.7, poly.8, licon.5a, licon.5c, licon.8a or licon.11.
     - costs a redesign
     - Rule values are read back from Magic's ``sky130A.tech`` and compared
       with the KLayout deck where it states the same rule.
     - ``tests/test_rules.py``.
   * - DR-12
     - With 63 steered units the net current is (2c - 63) Iu, so codes 31 and
       32 give -Iu and +Iu and no code gives zero.
     - minor
     - A 64th unit is fixed to the negative input, and one LSB is 2 Iu.
     - Not built yet. Pending rows ``dac:spec:dnl_carry`` and
       ``plan:dac:check:linearity``.
   * - DR-13
     - A 20 um quad switch with its channel at 0.9 V has about 0.4 kohm at tt
       and 1.3 kohm at ``ss_hot``.
     - costs a redesign
     - The TIA input common mode sits near 0.5 V, with a PMOS-input OTA.
     - The Ron table of FM I/Q Passive Mixer Design Note, section 2.6, from
       ``study.py ron``, and the TIA schematic ``tia.spice``, whose OTA has a
       low-threshold PMOS input pair and holds its inputs near 0.5 V. The
       ``conv`` bench meets the gain row on the schematic at every corner.
       The TIA is not drawn yet. Pending row ``plan:mixer:cell:tia``.
   * - DR-14
     - ``signoff`` refuses ``fails = "goals"``, so a fault aimed at
       guarantees kept as goals cannot be planted.
     - blocks release
     - Datasheet guarantees are extra ``[[spec]]`` rows of the project's
       configuration.
     - Not built yet. Pending rows ``plan:mixer:spec:iip3_guarantee`` and
       ``plan:mixer:fault:aux_half_width``.
   * - DR-15
     - The wire from the LO buffers to the quad gates exists only in
       ``mixer_top``. About 24 fF of route on 60 fF of gate turns a 100 ps
       edge into about 140 ps.
     - breaks a row
     - The LO figures come from the ``supply`` run on ``mixer_top``, probed
       at quad-gate nets labelled in the top cell.
     - Not built yet. Pending rows ``plan:mixer:spec:lo_duty``,
       ``plan:mixer:spec:lo_gap`` and ``plan:mixer:spec:lo_edge``.
   * - DR-16
     - A 150 ps gap lets the Gm output jump by about 31 mV. IIP3 is worst at
       the largest gap, while gain and noise are worst at the smallest.
     - breaks a row
     - The gap envelope has a lower and an upper limit, and each core bench
       takes the end that is worst for its row.
     - ``conv`` and ``bw`` take the smallest gap of 20 ps and ``iip3`` the
       largest of 160 ps, all with the longest edge, on the schematic.
       Pending rows ``plan:mixer:spec:lo_gap`` until the LO generator is
       held to the envelope, and ``mixer:spec:gain``, ``mixer:spec:iip3``
       and ``mixer:spec:bw`` until the core is drawn.
   * - DR-17
     - ``spec`` items are named by row, so a fault on the guarantee row reruns
       all three corners, about 16 minutes of serial time on 2 cores.
     - blocks release
     - A project row at one corner is the fault's target, first
       ``iip3_guarantee_tt`` and now ``iip3_guarantee_ff_cold`` (DR-42).
     - built on the schematic
     - ``signoff/mixer.toml`` and its ``aux_half_width`` fault, which reruns
       ``ff_cold`` alone. Pending rows ``mixer:faults:aux_half_width`` and
       ``plan:budget``.
   * - DR-18
     - About 80 CPU minutes of simulation at pre-extraction rates come before
       DRC, LVS, extraction, builds and tests, and trnoise adds time points.
     - blocks release
     - DR-17, noise counted at its own measured rate, and the counted
       budget.
     - ``signoff/budget.md`` counts the runs that exist, 65.6 CPU minutes,
       of which the IIP3 corners and their fault rerun take 38.1, and the
       benches not yet written at their probe rates. Pending row
       ``plan:budget``, since with them CI does not fit.
   * - DR-19
     - A locked corner takes no extra parameters and a plain deck learns only
       ``{vdd}``, so pulse timing per corner cannot reach the deck.
     - minor
     - One LO envelope holds for all corners.
     - Not built yet. Pending rows ``mixer:spec:gain``, ``mixer:spec:iip3``
       and ``mixer:spec:bw``.

3. Later review cases DR-20 to DR-25
====================================

These six cases came from a later review of the plan and the
specification, in which no simulation was run. So each stands as a claim
that its bench or run must settle. Design Review of the Architecture,
section 4, grades their severity, and the table below gives the same
grades. Each fix is written into the reason of its pending row, since the
block design documents do not exist yet.

The arithmetic of three cases was worked again for this table, by hand and
without simulation. For DR-21, tones at 0.71 of the null amplitude make the
fifth-order term half the third-order one, so the IM3 reads 6 dB low and the
IIP3 3 dB high. For DR-24, sin(pi 0.2425) against sin(pi 0.25) is 0.21 dB.
For DR-25, four complex bins give chi-square with 8 degrees of freedom, a
standard deviation of 50 %, and a reading at or below 0.63 of the true noise
power for about one seed in four.

The table gives each case with its severity, its fix, its status and its
pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 10 16

   * - Id
     - Case
     - Severity
     - Fix
     - Status
     - Pending row
   * - DR-20
     - At power-up with the TIA inputs and outputs at VDD, the PMOS input pair
       is off. Cc blocks DC and Rf sets the input common mode from the
       outputs, so the OTA can stay dead. Every bench starts from the
       simulator's operating point and cannot show it.
     - blocks release
     - A start-up bench at every corner ramps VDD and iref in both orders, and
       once starts with the TIA inputs and outputs at VDD. The TIA must
       recover, with a start-up device if needed.
     - built on the schematic
     - The ``startup`` bench and the project row ``startup`` at every corner,
       and the planted fault ``tia_no_startup``, which moves the CMFB to the
       output PMOS sources and reads 1288 mV at ``ff_cold``. Pending row
       ``mixer:spec:startup`` until the layout exists.
   * - DR-21
     - IIP3 is taken at one unstated tone level. With gm'' cancellation the
       fifth-order term can make a partial IM3 null, so the IM3 reads 6 dB
       low at that level.
     - breaks a row
     - The bench states its tone power, -25 dBm. The second level that
       first answered this case gave way to the fifth-order bound of DR-33,
       which reads the a5 part at the same level.
     - covered by the bound
     - The ``iip3`` bench's one level and its ``iip3_dbm``.
       ``tests/test_iip3_post.py`` puts an opposing a5 whose null leaves 1 %
       of the IM3 at -25 dBm. IM3 alone reads 20 dB high there, and the
       bound reads the a3-alone figure.
   * - DR-22
     - The I/Q order is never defined. The gate orders I+, Q+, I-, Q- and
       I+, Q-, I-, Q+ mirror the spectrum.
     - breaks a row
     - The pin table states which IF output leads for RF above LO, and the
       gate order. The ``supply`` bench checks the order, and the whole-top
       run checks the sign of the I/Q phase.
     - built on the schematic, supply bench not built yet
     - The pin table of FM I/Q Passive Mixer Design Note, section 4.1, and
       the project row ``iq_order`` on ``conv``, 89.98 deg at every corner.
       Pending row ``plan:mixer:pins:iq_order`` for the ``supply`` check.
   * - DR-23
     - The whole mixer can miss gain or IIP3 and still be accepted. A core at
       18.1 dB and a top at 17.7 dB pass the 0.5 dB comparison.
     - breaks a row
     - The comparison stays, and the whole top's gain and IIP3 are also held
       to the limits at all three corners, outside CI.
     - not built yet
     - ``plan:mixer:run:top_limits``
   * - DR-24
     - The I/Q imbalance bench runs the nominal netlist with ideal equal
       pulses and leaves out the main causes. An on-time of 2.425 ns against
       2.5 ns in a 10 ns period already gives 0.2 dB.
     - breaks a row
     - The LO envelope gets a limit on the I-to-Q on-time difference, checked
       with mismatch and applied in ``conv``, and ``iq_imbalance`` is judged
       over mismatch samples.
     - envelope provisional, mismatch row not built yet
     - The LO envelope of FM I/Q Passive Mixer Design Note, section 4.2,
       whose 25 ps on-time difference ``conv`` applies, reading 0.068 dB.
       Pending rows ``plan:mixer:spec:lo_skew`` and
       ``plan:mixer:stretch:iq_imbalance``.
   * - DR-25
     - The noise row can pass a 16 dB mixer. A 100 us window over 40 kHz
       holds about four bins, with a standard deviation near 50 %, and a
       lucky fixed seed then passes every run.
     - breaks a row
     - The bench prints ``nf_db`` as the upper 95 % confidence limit, with a
       window chosen so that a compliant design can pass. The longer run is
       held to 14 dB too.
     - not built yet
     - ``plan:mixer:stretch:nf``

4. Study and library review findings DR-26 to DR-30
===================================================

These five findings came from the review of the mixer study and library
issues, Design Review of the Architecture, section 5. That reviewer worked
two cases with a small numeric script and probed ``signoff`` on a toy
project. Nothing here was run again for this table.

The table gives each finding with its severity, its fix, its status and its
pending row.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 10 16

   * - Id
     - Case
     - Severity
     - Fix
     - Status
     - Pending row
   * - DR-26
     - Two tone levels 6 dB apart can both sit near an IM3 null of an
       opposing fifth-order term. With an a3 alone worth +1 dBm, -25 and -31
       dBm read +3.22 and +3.23 dBm and both pass, while -37 dBm reads
       +1.46 dBm.
     - breaks a row
     - The second level was -37 dBm, 12 dB below the first. Since the
       lower level only printed the simulator's floor (DR-33), the bound
       from the IM5 products at the same level replaced it.
     - covered by the bound
     - ``tests/test_iip3_post.py`` reads the a5 null at the bench's own
       level, where the bound must not read above the a3-alone figure. The
       two-level test and the ``plan:mixer:bench:iip3_low_tone`` row went
       with the second level.
   * - DR-27
     - A second IIP3 fault entry on ``spec:iip3`` reruns three corners at two
       levels, about 33 CPU minutes, and catches nothing that the tt
       guarantee row does not.
     - blocks release
     - One entry on the guarantee row, first ``spec:iip3_guarantee_tt``
       and now ``spec:iip3_guarantee_ff_cold``, with its closing figure
       recorded.
     - built, not caught
     - ``mixer:faults:aux_half_width``. The fault reruns ff_cold alone on
       the 0.1 ns grid, 930 CPU s in the study, and its reading less its
       band, +14.32 dBm, clears the row's +13 dBm (FM I/Q Passive Mixer
       Design Note, section 7.7).
   * - DR-28
     - Forcing both Gm outputs opens the CMFB loop, so the fit is taken at a
       bias the block never has, about 150 uA off on a 250 uA branch for a
       50 mV control offset.
     - costs a redesign
     - The study forces only the differential output, keeps the CMFB closed
       and requires the NMOS and PMOS branch currents to agree within 1 %.
       DR-41 of section 8 replaces that comparison with the current of the
       0 V source.
     - built
     - ``blocks/mixer/study/gm_fit.py`` forces only the differential output
       with a 0 V source and keeps the CMFB closed, and ``check_bias``
       holds that source to 1 % of the NMOS branch current at zero input.
       ``study.py fit`` fails where a fit misses it. The fit table is in
       FM I/Q Passive Mixer Design Note, section 7.5.
   * - DR-29
     - A centroid check that reads the generator's record cannot see a unit
       wired to the wrong bit, since the record stays unchanged.
     - breaks an acceptance item
     - Bits are found from the drawn wiring by connectivity extraction and
       compared with the record, and the DAC fault is planted in the wiring.
     - partly built
     - ``unit_array`` labels each unit's traced port by its position.
       ``tests/test_unit_array.py`` traces every unit of ``array_nfet_8x8``
       to its letter's pin with KLayout's connectivity extraction, and finds
       a unit moved to the other bus in a wired row whose record is
       unchanged. The check and the fault stay pending,
       ``plan:dac:check:centroids`` and ``plan:dac:faults:msb_out_of_centroid``.
   * - DR-30
     - Odd unit counts have no centroid in one row or two. One unit per side
       has none in any grid, and a 1:1:2 mirror fails the same way.
     - costs a redesign
     - An odd count is drawn as twice as many half-width units.
     - built
     - ``redpal.primitives.rows.place_units`` doubles every count at half the
       finger width where counts with an odd member have no placement.
       ``tests/test_place.py``, ``tests/test_devices.py`` and
       ``tests/test_mirror.py`` draw 1:1, 1:3 and pairs of 1, 3 and 5 units
       a side in one row and two, check the drawn finger width and the exact
       centroid at the drawn pitches, and refuse widths that do not halve to
       420 nm on the 5 nm grid. The gallery cell ``pair_nfet_odd`` signs off
       three units a side as six.

5. IIP3 bench findings DR-31 to DR-43
=====================================

These findings came from probes of the first core at tt on the schematic,
each running the project's own ``iip3`` deck with one change, and from the
review of the next issues, Design Review of the Architecture, sections 6 and
7. This section takes those that concern how the ``iip3`` bench reads the
circuit and what it costs. DR-32 and DR-35 stand in section 7, and DR-36
and DR-40 to DR-42 belong to other parts and are not listed here yet. Every figure named below comes from
the runs of FM I/Q Passive Mixer Design Note, section 5.

The table gives each finding with its severity, its fix, its status and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 10 16

   * - Id
     - Case
     - Severity
     - Fix
     - Status
     - Covered by
   * - DR-31
     - The ``iip3`` bench read the simulator rather than the circuit. At
       the default tolerance IM3 rose 0.8 dB per dB of input from -28 to
       -25 dBm, reltol 1e-4 to 1e-5 moved IIP3 from +10.9 to +13.0 dBm,
       and the -37 dBm level read -85 dBc whatever the design.
     - breaks a row
     - One level of -25 dBm on a setting judged by its band, each row held
       at its limit plus the band (DR-45).
     - built on the schematic
     - The floor tables of FM I/Q Passive Mixer Design Note, sections 5.4
       and 5.8, and the ``iip3`` bench on the settings that the band table
       chooses. Pending row ``plan:mixer:bench:iip3_convergence``.
   * - DR-33
     - A second level cannot do its job. A +20 dBm design has IM3 near
       -114 dBc at -37 dBm, far under any affordable floor, so the lower
       level always prints the floor.
     - breaks a row
     - The -37 dBm level goes. The post script bounds each IM3 product's
       fifth-order part by five times its IM5 neighbour, read from the same
       FFT at 40 and 190 kHz.
     - built on the schematic
     - ``iip3_post.py`` prints ``iip3_dbm`` from the bound, judged by the
       ``iip3`` row. ``tests/test_iip3_post.py`` checks the bound against
       polynomials with a known a5, each IM5 side unequal in both orders,
       and each IM3 product paired with its own neighbour.
   * - DR-34
     - The mixer run took 97.5 of the 100 CPU minutes of CI on the
       schematic, before any extraction.
     - blocks release
     - bypass=1 and breakpoint-free gate sources, each adopted only within
       0.05 dB of gain, 0.3 dB of IIP3 and 1 % of bandwidth of the pulse LO
       at every corner, and the second level dropped.
     - built, over the aim
     - ``conv`` and ``bw`` adopt bypass on the comparison of FM I/Q Passive
       Mixer Design Note, section 5.6. ``signoff/budget.md`` counts the
       runs. The mixer run stays over the aim of 60 CPU minutes,
       pending row ``plan:budget``.
   * - DR-37
     - The fifth-order bound swamps IM3, since the IM5 bins hold the
       simulator's products too. The ideal-TIA core read +13.4 dBm with
       the bound against +20.7 dBm from IM3 alone.
     - blocks release
     - Two figures from one run. ``iip3_dbm`` with the bound for the
       specification's row, ``iip3_im3_dbm`` from IM3 alone for the
       guarantee row, the fault and every comparison. A level 3 dB lower,
       outside CI, shows whether the IM5 products are the circuit's.
     - built on the schematic
     - ``signoff/mixer.toml`` judges ``iip3_guarantee_ff_cold`` on
       ``iip3.iip3_im3_dbm``. The level check is in FM I/Q Passive Mixer
       Design Note, section 5.5. The IM5 products are not the circuit's at any
       corner, pending row ``plan:mixer:bench:iip3_im5``.
   * - DR-38
     - No tolerance converged at an affordable cost with the pulse LO. The
       real core's IIP3 climbed about 1 dB for each threefold tightening
       of reltol, and one run at 1e-5 cost 2060 CPU s.
     - blocks release
     - Each corner runs the cheapest setting whose figures clear their rows
       at the limit plus the setting's band (DR-44, DR-45).
     - built on the schematic
     - The band table of FM I/Q Passive Mixer Design Note, section 5.8, and
       the settings of the ``iip3`` deck, which ``tests/test_bands.py``
       compares with the table's choice. Pending row
       ``plan:mixer:bench:iip3_convergence``.
   * - DR-39
     - A tolerance shown on one core was used on others. Tightening reltol
       from 1e-4 to 3e-5 moved the real core up by 1 dB and the ideal-TIA
       core down by 2.6 to 4.2 dB.
     - breaks a row
     - Each core that a comparison or sizing uses is shown converged for
       itself at each corner it uses.
     - rule written, no comparison made
     - The rule in FM I/Q Passive Mixer Design Note, section 5.4, and the
       ideal-TIA rows of its second table.
   * - DR-43
     - A grid that moves with the signal is part of the floor. With the
       pulse LO the IM3 reading moved 1 to 3 dB a side between reltol 1e-5
       and 3e-6, while logistic gate edges on a fixed grid read alike at
       1e-4 and 3e-5.
     - breaks a row
     - The fixed grid with logistic gate edges, its step shown converged
       beside a finer one, and its gain held within 0.05 dB of the pulse
       LO.
     - built, not converged, gates meet the rule at tt only
     - The ``iip3`` deck's B-source gates, whose timing
       ``tests/test_iip3_post.py`` checks, and FM I/Q Passive Mixer Design
       Note, sections 5.4 and 5.6. The gates miss the rule at ``ss_hot`` and
       ``ff_cold``, pending row ``plan:mixer:bench:iip3_gates``.

6. Findings DR-44 to DR-49
==========================

These findings came from the review after the IIP3 measurement, Design
Review of the Architecture, section 8. DR-44 rests on the floor study's
figures at ``tt``, and DR-45 to DR-49 on the review of the rule, the budget
and the repair that followed. The figures named below come from FM I/Q
Passive Mixer Design Note, sections 5.4 and 5.8, and from
``signoff/budget.md``.

The table gives each finding with its severity, its fix, its status and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 10 16

   * - Id
     - Case
     - Severity
     - Fix
     - Status
     - Covered by
   * - DR-44
     - The rule of one run three times tighter within 0.5 dB of IM3 cannot
       be met at ``tt``. ``iip3_im3_dbm`` read +12.34, +12.86 and +12.42 dBm
       on grids of 0.1, 1/30 and 1/90 ns, and what the rule kept, two runs
       of 26 CPU minutes on 1/30 ns, took 51.9 of the 85.4 CPU minutes of
       CI.
     - blocks release
     - A setting is judged by its band of five readings, and each row at
       its limit plus the band (DR-45).
     - built on the schematic
     - The band table of FM I/Q Passive Mixer Design Note, section 5.8, and
       the measured eight-core and two-core runs of ``signoff/budget.md``.
   * - DR-45
     - A bound judged on one axis flips on the other. 0.1 ns at reltol 1e-4
       read under the tighter grids and over the tighter tolerances, and
       the ideal-TIA core at that setting spreads 12.45 dB in step, so a
       comparison of 2 dB passes on readings whose error is 12 dB.
     - breaks a row
     - Five readings per setting and corner, their spread the band. Rows
       hold the reading at the limit plus the band, a comparison counts
       only beyond twice the larger band, and one whose band exceeds its
       tolerance is undecided, which fails.
     - built on the schematic, the cascade of the back end not built
     - ``blocks/mixer/benches/bands.py`` and ``tests/test_bands.py``, with
       both five-reading sets in two orders, a difference just past and
       just short of twice the band, an undecided comparison and a missing
       or unparsed reading. The rows ``iip3_guarded`` and
       ``iip3_guarantee_ff_cold`` on the guarded figures of ``iip3_post.py``.
       Pending row ``plan:mixer:study:back_end_cascade``.
   * - DR-46
     - The floor can catch the half-width fault. Half width read 0.41 dB
       under the intact core on 1/30 ns while the Gm stage's own two-tone
       rose by 4.0 dB, so a guarantee between the two would count the
       floor's drop as a catch.
     - blocks release
     - The guarantee lies at least twice the larger band of the intact and
       faulted cores below the intact reading, and a catch counts only
       where the Gm stage's two-tone drops the same way.
     - built on the schematic, no catch counts
     - The fault table of FM I/Q Passive Mixer Design Note, section 5.8,
       and the test of the guarantee against the band table in
       ``tests/test_bands.py``. Pending row ``mixer:faults:aux_half_width``.
   * - DR-47
     - A verdict outlives its netlist. ``floor.py`` builds every case from
       the schematic, so a redesign or an extracted ``mixer_core`` would
       keep a band that was judged on another netlist.
     - blocks release
     - The band table names its netlist by digest, and a changed or
       extracted netlist reopens the bench until the floor study has judged
       it. The budget keeps the 1/30 ns cost at ``tt`` until the
       second-round core has its own table.
     - built on the schematic, no extracted core yet
     - ``iip3_post.py`` fails a run whose netlist the table does not hold,
       tested in ``tests/test_iip3_post.py``. ``tests/test_bands.py``
       compares the table's digest with the netlist built now, and the floor
       study runs again a case whose deck changed. Pending row
       ``plan:mixer:bench:iip3_convergence`` for the extracted core.
   * - DR-48
     - The budget leaves no room for extraction or the noise bench. The
       noise bench adds 22 to 29 CPU minutes, the DAC about 25 and
       ``supply`` a few, which leaves an extraction factor of 1.2 to 1.3.
     - blocks release
     - ``signoff/budget.md`` counts each bench not yet written at its probe
       rate and states the extraction factor that the remaining minutes
       absorb. The noise row runs its shortest window in CI.
     - counted, not built
     - ``signoff/budget.md``, section 5 for the benches not yet written
       and section 3 for the measured eight-core and two-core runs. Pending
       row ``plan:budget``.
   * - DR-49
     - A grid that ngspice cuts reads low unseen. At reltol 3e-6 the
       0.1 ns grid took 1.09 M points against 1.00 M and the core read
       +7.88 against +12.28 dBm, and ``linearize`` hides the cut from the
       post script.
     - breaks a row
     - The bench prints its accepted time points, and a row holds them to
       the grid's count.
     - built on the schematic
     - The row ``iip3_grid`` on ``iip3.extra_points`` and
       ``tests/test_iip3_grid.py``, whose short run at reltol 3e-6 on the
       0.1 ns grid must fail it. The band table gives each reading's points
       beyond the grid.

7. Back-end findings DR-32 and DR-35
====================================

These findings came from the probes of the first core at tt, Design Review
of the Architecture, sections 6 and 7. The runs named below are those of
FM I/Q Passive Mixer Design Note, section 6.

The table gives each finding with its severity, its fix, its status and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 10 16

   * - Id
     - Case
     - Severity
     - Fix
     - Status
     - Covered by
   * - DR-32
     - The TIAs, not the Gm stage, set the core's IIP3. The Gm stage's
       2.2 kohm a side loaded the TIA inputs through the quads, the OTA had
       33 dB of gain at 100 kHz, and the TIA outputs near 0.5 V clipped
       from -22 dBm up.
     - costs a redesign
     - Cascodes on the Gm stage, a smaller Miller capacitor and a second
       stage at half density in the OTA, and level-shift sinks at the TIA
       inputs that set the outputs 0.28 V above the inputs.
     - built on the schematic, the 2 dB comparison undecided
     - The back-end tables of FM I/Q Passive Mixer Design Note, section
       6, from ``make -C blocks/mixer/study backend``, and
       ``tests/test_backend_study.py``. Pending rows
       ``plan:mixer:study:back_end`` and
       ``plan:mixer:study:back_end_cascade``.
   * - DR-35
     - The LO gap costs IIP3. The first core read +13.2 dBm with a 20 ps
       gap against +10.9 dBm with 160 ps, at reltol 1e-4.
     - breaks a row
     - The LO generator keeps the largest gap as small as its corners
       allow, and the benches follow the narrowed envelope. Until then the
       ``iip3`` bench and every run of the back-end study keep the
       envelope's 160 ps.
     - open until the LO generator exists
     - The ``iip3`` bench's gates at 160 ps, and the source-resistance runs
       of FM I/Q Passive Mixer Design Note, section 6.1, on the same gap.
       Pending rows ``plan:mixer:spec:lo_gap`` and ``plan:mixer:cell:lo_gen``.

8. Gm stage findings DR-41 and DR-42
====================================

These findings came from the review of the next six issues, Design Review
of the Architecture, section 7. The runs named below are those of FM I/Q
Passive Mixer Design Note, section 7.

The table gives each finding with its severity, its fix, its status and what
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 10 26 10 16

   * - Id
     - Case
     - Severity
     - Fix
     - Status
     - Covered by
   * - DR-41
     - A check that the NMOS and PMOS branch currents agree within 1 %
       fails a correct CMFB. The sense network feeds (VDD - Vout) / (2 x 50
       kohm), about 9 uA a side at tt on the first stage, 3.6 % of the
       branch.
     - minor
     - At zero input the 0 V source between the outputs carries at most
       1 % of the branch current, with the CMFB closed. The two sides are
       not compared.
     - built
     - ``gm_fit.check_bias``, which ``study.py fit`` runs on every state
       and corner, and its cases in ``tests/test_gm_study.py``: just under
       and just past 1 % in both senses, the auxiliary branch counted, and
       a missing, zero or unreadable current. The stage as drawn now
       passes at every corner, with the sides 3.5 to 5.9 uA apart.
   * - DR-42
     - The half-width fault cannot be seen with the first Gm stage. Drawn
       at the null, half width leaves half of a stage that reads +18.8 dBm
       without auxiliary devices, IM3 near -94 dBc at -25 dBm, under every
       affordable floor.
     - blocks release
     - The Gm stage brought toward the reference's 400 uA with its
       linearity carried by the auxiliary devices, and the stage without
       them and at half width shown above the floor of the bench's setting.
     - built on the schematic, the fault not caught
     - The sizing and band tables of FM I/Q Passive Mixer Design Note,
       sections 7.3 and 7.4, from ``make -C blocks/mixer/study sizing`` and
       ``bands``, and ``tests/test_sizing_study.py``. The stage draws 0.415
       mA at tt. At ff_cold the bench's grid reads +20.86 dBm intact,
       +16.06 dBm at half width and +12.78 dBm without auxiliary devices,
       IM3 at -92, -82 and -76 dBc. At tt it reads the intact core at its
       floor, and the cancellation shows only on the finer grids, +29.9
       against +15.2 dBm. The fault's drop of 4.8 dB at ff_cold lies under
       twice the larger band, 7.7 dB, so pending row
       ``mixer:faults:aux_half_width`` stays.

