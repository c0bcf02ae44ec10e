Design review
=============

The first release plan was read for three kinds of failure: ordinary operation, limits and mode
changes, and budgets. Cases 1 to 10 were worked with a schematic-level rebuild of the pump (ideal
capacitors, the kit's PSP models) and an ideal-switch model. Cases 11 and 12 came from a second
reading of the plan and were simulated with the decks in characterise/restart and
characterise/well_bipolar. Cases 13 and 14 came from a reading of the plan with the load switch
added, with short schematic-level cases at the kit corners. Cases 23 and 24 came from a reading
of the plan with the drop-out on a falling VOUT, the sizing study, the dummy-ring check and the CI
budget added, on copies of the signed-off decks of the extracted pumps. Case 15 came from a
reading of the plan with MOS capacitance under the MIM units. Case 29 came from the phase bench
once it carried the well bipolars. The review's cases 16 to 22 and 25
to 27 are not in this table yet. This table keeps each case, how
severe it is, what the plan does about it, and the run that now covers it. A run that belongs to
a later part of the plan is named as not built yet. The bench figures come from ``.ci/run`` at
commit 2e5dc77, whose ``signoff run signoff/pump.toml`` ran every bench on the extracted cells
(doc/benches.md), where a case names no other commit.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - 1
     - At ff and 85 C with VOUT held at 0.9 V the FBB pump delivered 15.8 uA against the twin's
       14.9 uA, a ratio of 1.06. Three stages of 3.6 pF at 10 MHz can deliver at most
       2fC(1.6 V - 0.9 V)/3 = 16.8 uA into 0.9 V, so even a lossless FBB pump stays near 1.1 to
       1.3 times the twin there, short of fbb_gain's 1.2.
     - Blocks a requirement.
     - A sizing study sweeps switch width against capacitance at fast_hot and slow_cold together
       and scores fbb_gain, vout_1u and startup at each point. If no point holds all three, the
       gain row is carried out of reach with the bound above and three recorded attempts.
     - The gain bench in every sign-off run. At fast_hot it gives 1.020 (12.73 uA against
       12.48 uA), at typical 1.734 and at slow_cold 6.95. The fbb_gain row stays on the pending
       list, and the sizing sweep in characterise/ is not built yet.
   * - 2
     - Six 4 pF capacitors on a common-centroid grid with a ring of full-size dummy units take
       about 27,600 um2 of the 30,000 um2 core, because MIM.c encloses each unit in 0.6 um of
       Metal5 and units of different capacitors need Metal5 spacing.
     - Blocks a requirement.
     - All pump capacitors share one common-centroid array with a narrow MIM strip as the dummy
       ring, switches and wells go under the array where the rules allow, and the footprint per pF
       is measured on ``caparray_test`` before the capacitance is chosen.
     - The core_area row in every sign-off run. In ``make`` on the pumps' first full layout it gave
       27,524 um2 for ``pump_fbb``, all capacitors in one 4 x 7 array of 1 pF units with the wells
       under it. The footprint of ``caparray_test`` and the arrays drawn by
       characterise/floorplan/array_sizes.py chose the unit (doc/floorplan.md).
   * - 3
     - The slow corner first took the strong MIM corner (wcs, 1.1 times nominal). At ss and
       -40 C start-up took 37.8 us with 4.4 pF and 42.5 us with 3.6 pF, so wcs hid 12 % of the
       start-up time.
     - Degrades a figure.
     - Both extreme corners take the weak MIM corner, bcs.
     - The corners of the locked specification.
   * - 4
     - Each rival body map in the sign-off configuration adds about 12 minutes of benches at
       three corners, and two of them push CI past its 60 minutes.
     - Blocks a requirement.
     - Rival maps are studied in characterise/, outside ``signoff/pump.toml``. The CI time table
       is redone from the first timed extracted runs.
     - The time of each step, which ``.ci/run`` prints, and the CI time table in doc/benches.md,
       redone from the first timed runs of the benches on the extracted pumps.
   * - 5
     - About 0.2 pF of gate, overlap and junction load on each of the six pumped nodes draws about
       1.9 uW from the clocks against 1.6 uW of ideal input, which holds efficiency near 40 % at
       1 uA before any switch loss.
     - Degrades a figure (a stretch row).
     - The row stays a stretch at its target. The datasheet states the estimate, and the sizing
       study records efficiency at every point.
     - The efficiency row of the load bench in every sign-off run, a stretch that gates nothing. It
       gives 13.6 % at typical, 6.0 % at fast_hot and 58.4 % at slow_cold, where the pump now
       starts into its load behind the load switch. The sizing sweep is not built yet.
   * - 6
     - At ss and -40 C, started from rest with the 1 uA sink on, VOUT fell below ground, the
       stage-2 NMOS well (body and ring on VOUT) was reverse-biased and the pump stayed dead.
       With 900 kOhm VOUT reached 0.8 V only at 118 us. VOUT fell below ground only because the
       sink was an ideal source. A load that conducts only above ground left it at 14 mV, and the
       pump stayed dead all the same (case 11).
     - Blocks a requirement.
     - Finding 11 gives the fix. No bench switches its load on, and the load bench starts from
       rest with a load of kit devices that conducts only above ground.
     - The load bench at slow_cold in every sign-off run, where the pump now starts from rest
       with the load on VLOAD behind the load switch (case 11), and the decks in
       characterise/restart.
   * - 7
     - A three-stage ring of 1 um LV inverters on the 0.4 V rail ran at 0.52 MHz at ss and -40 C,
       32 MHz at typical and 259 MHz at ff and 85 C. At 0.5 MHz the pump took 87 us to start
       20 pF and could not hold 1 uA.
     - Degrades a figure (next release).
     - This release sweeps the pump against clock frequency at slow_cold and runs a bare ring on
       0.4 V at three corners, and the next release is planned from those data.
     - The two sweeps in characterise/ (not built yet).
   * - 8
     - The half-phase mismatch was 0.45 % as designed, 43 % with a stage-1 capacitor halved,
       92 % with a stage-3 capacitor halved and 1.8 % with a bias-stage capacitor halved, so a
       halved bias-stage capacitor passes the mismatch row.
     - Minor.
     - The planted fault halves a stage-1 capacitor. A bias-stage capacitor error is caught by
       LVS alone, and this table says so.
     - Two faults in every sign-off run. cap_halved halves C1U in the schematic and so in the
       layout, and the row mismatch_nominal, the phase bench's nominal run, catches it at 172 %
       against 3.04 % without it. cap_halved_layout halves it in the layout only, and LVS of
       ``pump_fbb`` catches it.
   * - 9
     - Netgen merges parallel MIM units by area and by perimeter, each to 1 %. One 4 pF device in
       the schematic against 16 units in the layout fails on perimeter.
     - Blocks LVS.
     - The schematic shows each capacitor as the layout's unit with m equal to the unit count.
     - LVS of ``caparray_test``, ``pump_stage``, ``pump_fbb`` and ``pump_twin`` in every sign-off
       run. In the pumps each pump capacitor is one cap_cmim of 25.8 um by 25.8 um with m = 4.
   * - 10
     - Under the paper's body map VOUT = (V3 - V1) + V1, where the two terms are the forward bias
       of the stage-3 and stage-1 PMOS wells, so VOUT of 0.9 V needs one of them at 0.45 V or
       more. The probe showed 0.75 V at typical.
     - Blocks a requirement.
     - ``pump_fbb`` is built as specified. The three forward-bias rows are carried out of reach
       with this analysis and three recorded attempts, and the vertical bipolars that the models
       leave out are estimated with pnpMPA and a hand calculation.
     - The three forward-bias rows in every sign-off run, over every junction that obelo.junctions
       derives from the netlist. The largest are 0.765 V in the load bench at slow_cold, 0.688 V
       in the settled gain bench at fast_hot and 0.763 V in the start-up bench at slow_cold. The
       rows stay on the pending list, and the forward-bias study is not built yet. ``pump_fbb``
       is laid out with the paper's map, which the body-map check in ``make`` holds to
       design/body_map.txt.

   * - 11
     - The load bench switches its sink on only once VOUT passes 0.8 V, so vout_1u can pass on a
       pump that cannot start into its rated load. At slow_cold a 1 uA load that conducts only
       above ground, connected from rest, held VOUT at 14 mV, and after a 40 us outage the pump
       stayed dead. The pump has no power-good output to hold a load off.
     - Blocks a requirement.
     - The load bench runs from rest with the 1 uA load connected, a load of kit devices that
       conducts only above ground. ``pump_fbb`` gets a transistor-level load switch with
       undervoltage release, powered from VOUT, and the load moves behind it to VLOAD.
     - The load bench in every sign-off run, with the NMOS mirror on VLOAD from the first step
       and the load switch in ``pump_fbb`` (doc/load_switch.md). VLOAD settles at 1.427 V at
       slow_cold, 1.306 V at typical and 1.088 V at fast_hot, and vout_1u is met. The
       planted fault switch_closed ties the pass device's gate to ground, and the switch bench's
       switch_v_on row catches it (case 23).
       The restart bench at slow_cold misses both restart rows (the paragraph under this table).
   * - 12
     - The models leave out the vertical NPN of each isolated well (n+ emitter, p-well base,
       nBuLay collector on the body net) and the PNP of each n-well. With an NPN gain of 20 the
       FBB current held at 0.9 V fell by 3.9 % at fast_hot, where the gain row is already in
       doubt, and at typical the stage-2 well drew 2.6 uA from VOUT in the load run.
     - Degrades a figure.
     - The load, gain, start-up, phase and restart decks carry NPN and PNP estimates at the
       labelled nodes, and a row counts as met only at the high-gain estimate.
     - The load, gain, start-up, phase and restart benches in every sign-off run, which carry an
       NPN or a pnpMPA on every diffusion net of every well of both pumps at beta 20, derived from
       the netlists by obelo.junctions (doc/benches.md). characterise/well_bipolar reads the same
       cards.
   * - 13
     - Current that the switch draws while VOUT is low, and the load on each pumped node, take
       start-up margin. At ss and -40 C with 3.6 pF and ideal capacitors, the pump reached 0.8 V
       on 20 pF in 42.5 us alone, 47.8 us with a 50 nA sink, 46.1 us with 20 fF on each pumped
       node, 52.3 us with both and 60.0 us with 50 nA and 50 fF. Near ground it delivered only
       0.25 uA for 16.5 us.
     - Blocks a requirement.
     - The switch draws under 5 nA below 0.8 V at slow_cold and typical and under 50 nA at
       fast_hot, where start-up takes a few microseconds. Each MIM's bottom plate sits on the
       clock side, and the sizing study scores start-up with the switch and the extracted
       pumped-node load.
     - The startup row on the extracted ``pump_fbb`` with the switch in every sign-off run:
       61.9 us at slow_cold against 61.0 us before the switch, 2.75 us at typical and
       1.50 us at fast_hot. The switch bench's rows on the extracted ``load_switch``: below
       0.8 V it draws 0.23 nA at slow_cold, 6.94 nA at typical, which misses the 5 nA and
       stays on the pending list, and 27.4 nA at fast_hot.
   * - 14
     - The release window was first quoted at the loosest corner. With the beta-20 cards, VOUT
       into 1 uA was 1.465 V at slow_cold, 1.322 V at typical and 1.109 V at fast_hot, so a
       release level above 1.116 V never releases at fast_hot. The detector's levels move about
       0.2 V from slow_cold to fast_hot, and at slow_cold the pump delivered 1.01 uA at 0.7 V.
     - Minor.
     - The window is stated per corner, and the switch bench's levels are judged against the
       extracted pump at the same corner: V_on at least 0.1 V under the VOUT that the pump reaches
       with the switch open, and V_off above the lowest VOUT at which it still delivers 1 uA and
       the detector's current.
     - The switch bench and the load bench at three corners in every sign-off run, and
       characterise/switch_window. V_on is 1.270 V at slow_cold, 0.941 V at typical and
       0.746 V at fast_hot, against open VOUT of 1.441 V, 1.306 V and 1.092 V.
       V_off is 1.041 V at slow_cold, above the 0.841 V where the pump's current into
       a held VOUT falls to 1.05 uA, and 0.683 V and 0.642 V at typical and fast_hot,
       where the pump delivers over 8 uA from 0.5 V up.
   * - 15
     - The phase bench started from the first floorplan's state. With MOS capacitance on the
       pumped nodes, VOUT at typical settled at 1.442 V against the bench's initial 1.355 V, and
       the measured cycles still carried the step: four samples read 9.5 % to 13.1 % that read
       2.2 % to 6.2 % once settled.
     - Blocks a requirement as measured.
     - The initial voltages come from a settled run of the same pump and stand in the bench with
       the run that made them. A phase run whose charge per cycle drifts by more than 0.5 %
       across its window fails, and every row is measured again on each new pump.
     - The phase bench on the second floorplan in every sign-off run, started from the end of a
       60-cycle run of its own deck on the same pump, 12 cycles with the last 6 measured, and the
       rows phase_drift and phase_drift_nominal, which fail a run that drifts by more than
       0.5 %. In the CI run at commit ebef057 the nominal pump and the 40 samples drifted
       -0.251 % to +0.291 % and read 0.03 % to 3.94 %. On the same cells the first floorplan's
       initial voltages gave -27.3 %, and 8 cycles from the new state gave over 0.5 % on 8 of the
       41 runs (doc/benches.md). tests/test_measure.py holds drifts of 0.49 % and 0.51 % either
       way against the rows' limit, and fails a window of one cycle.
   * - 23
     - The CI budget did not close with the MOS part planned for the pumped nodes. Extraction
       writes one line for each finger of at most 100 um2, so 4 x 400 um2 on each pumped node of
       stages 1 to 3 takes ``pump_fbb`` from 208 to 304 device lines and 100 cycles of the
       slow_cold load deck from 32.1 s to 45.8 s. Scaled from the 56.4 min run at commit 8cdc341,
       that is about 64 min on two cores.
     - Blocks CI.
     - The start-up bench stops 10 cycles after VOUT reaches 0.8 V. The load bench stops 151
       cycles after the switch releases and not before 500 cycles, which gives 500 cycles at
       typical and fast_hot and about 1,096 at slow_cold. The fault switch_closed is held to
       switch_v_on, a floor of 0.6 V on the switch bench's release level, instead of the load
       bench at three corners. Each change records its CI time in doc/benches.md before it
       lands.
     - ``.ci/run`` at commit cdd8f72 against e2c3ee6, both on two cores of one machine at the same
       time: 30.0 min against 47.9 min for the whole run, and 83 s against 730 s for the faults
       (doc/benches.md). tests/test_bench_stops.py runs both decks' stops on ideal
       sources, and tests/test_measure.py and tests/test_switch_measure.py refuse a start-up run
       that ends before 0.8 V and a load run whose window starts fewer than 100 cycles after
       release.
   * - 24
     - The restart benches ran at slow_cold only, while sign-off runs the project's own benches at
       typical and both extremes.
     - Blocks a requirement.
     - Both restart rows at three corners, paid for by the savings of case 23.
     - Not built yet. The restart rows still run at slow_cold only, where they miss (0.049 V and
       0.057 V). Trial runs of both restart decks with ``signoff sim`` on the cells of commit
       e2c3ee6 met both rows at typical (1.305 V) and at fast_hot (1.087 V). Their four runs took
       185 s to 287 s each on one core, about 950 s in all or 475 s on two cores, against the
       1,073 s that case 23 took off the whole run. With the MOS part the estimate for CI is
       about 52 min on two cores (doc/benches.md).
   * - 29
     - With the bipolars and 1 uA, sample 15 read 10.50 % at typical.
     - Blocks a requirement.
     - Bias NMOS lengthened to 0.3 um. fast_hot still reaches 15.03 %.
     - mismatch; mismatch_hot, listed unmet.

Two concerns came without numbers. An ABBA pair whose end diffusions both belong to one device
loads U and D unequally, so the plan asks for equal drain diffusion in the extracted netlist of
each pair, and the drain check in ``make`` holds every pair of both pumps to it. The FBB current
figures left out the vertical bipolars of forward-biased wells, which the benches now carry
(case 12).

The reading behind cases 13 and 14 also ran a restart after an outage with an ideal switch that
opens at V_off, and found that the pump recovered unloaded. The drawn switch does not open in
time at slow_cold. Its NMOS mirrors sit near 0.24 V of gate drive there, and it stays released
while VOUT falls at 50 mV/us under the load. After 40 us without VIN and clocks the pump sits near
0.4 V with the load still on, and VLOAD ends at 0.049 V, or at 0.057 V after 100 us. The restart
rows stay on the pending list, and doc/load_switch.md gives the probes.
