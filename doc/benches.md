# Benches

Eight benches measure the specification's rows and the project's own on the extracted
`pump_fbb`, `pump_twin` and `load_switch`. Each is an xschem schematic in benches/, netlisted by
`make` into build/bench/, and entered as a [[bench]] in signoff/pump.toml, so that `signoff run`
simulates it on the netlists that it has just extracted, at typical, slow_cold and fast_hot or at
the corners that its rows name. The phase bench also runs its 40 mismatch samples at typical, and
phase_hot the same 40 seeds at fast_hot.

| bench | rows | what it runs | figures |
|---|---|---|---|
| load | vout_1u, forward_load, efficiency | `pump_fbb` from rest with 20 pF on VOUT and the 1 uA load on VLOAD, until 151 cycles after release and at least 500 cycles | `vout`, `forward_v`, `efficiency_pct`, `iload_ua`, `release_v`, `release_margin_v`, `release_us` |
| gain | fbb_gain, forward_gain | `pump_fbb` and `pump_twin`, each VOUT held at 0.9 V by its own source, 200 cycles | `ratio`, `forward_v`, `fbb_ua`, `twin_ua` |
| startup | startup, forward_startup | `pump_fbb` from rest onto 20 pF, until 10 cycles after VOUT reaches 0.8 V | `time_us`, `forward_v` |
| phase | mismatch, mismatch_nominal, phase_drift, phase_drift_nominal | `pump_fbb` with `pump_fbb_wells` into 20 pF and the load trimmed to 1.00 uA from its periodic steady state, 12 cycles, the last 6 measured | `mismatch_pct`, `drift_pct`, `charge_ck_fc`, `charge_ckb_fc` |
| phase_hot | mismatch_hot, phase_drift_hot | the phase deck at fast_hot, with its own initial voltages and the load trimmed to 1.00 uA there, 1,200 steps a cycle | as phase |
| switch_ramp | switch_v_on, switch_current_low, switch_current_low_hot, switch_current_on, switch_drop | `load_switch` alone, VOUT ramped from 0 V to 1.6 V and back over 20,500 us, the 1 uA load on VLOAD | `v_on`, `v_off`, `hysteresis_v`, `i_low_na`, `i_rise_na`, `i_after_na`, `i_on_na`, `drop_mv` |
| restart, restart_long | restart_40us, restart_100us | `pump_fbb` from its settled state at slow_cold, VIN and both clocks off for 40 us in one deck and for 100 us in the other, which make writes from the first, 750 and 1,350 cycles | `vload_40us`, `vload_100us` |

## Common parts

Every bench drives VIN and both clocks from `{vdd}`. The clocks are ideal pulses of 100 ns with
1 ns edges and 49 ns flat tops, so each is high for half of the period at its 50 % level. A deck's
length and its largest time step are counts, `cycles` and `steps` a cycle, in its `.param` line.

The load is an NMOS mirror of two 2 um by 10 um kit devices fed with 0.92 uA, as in
characterise/restart. It conducts only above ground and draws 1.05 uA at 1.31 V at typical.
The phase decks trim it to the requirement's load, where the mismatch rows are read. The phase
bench feeds it 0.872 uA, and it draws 1.002 uA at 1.305 V at typical. phase_hot feeds it 0.895 uA,
and it draws 1.002 uA at 1.084 V at fast_hot. The Makefile writes phase_hot from the phase deck by
setting its parameter `hot`, which picks the initial voltages, the mirror's current and the steps.
It sits on VLOAD, behind the load switch inside `pump_fbb`, and nothing else switches it, so the
load bench starts the pump from rest with the load connected from the first step. The 20 pF
output capacitor stays on VOUT. doc/load_switch.md describes the switch and its own benches.

The ports V1, V2 and V4 are labelled on their Metal3 trunks and every U and D of both pumps on its
first pair's drain track, so the benches reach those nodes on the extracted netlist. The load, gain, start-up, phase and
restart decks attach the well bipolars there, a subcircuit for each pump (`pump_fbb_wells`, `pump_twin_wells`) with the NPN
gain at the high estimate of 20.

## Junctions and well bipolars

`python3 -m obelo.junctions NETLIST --bipolars FILE` derives both the junction list and the
bipolars from the pump's schematic netlist, after it has passed the body-map check against
design/body_map.txt. The layout draws one well for each kind of device and body net, so the
module does the same. An NMOS well is an isolated p-well with its n-ring and nBuLay on the body
net, and a PMOS well is an n-well on its body net. Both lie in the substrate on GND.

| well | junctions, p side first |
|---|---|
| isolated p-well on body B | B over each n+ drain and source net, B over its n-ring (both on B), GND over the n-ring and nBuLay |
| n-well on body B | each p+ drain and source net over B, GND over B |

Each diffusion net of a well that is not the body gets one bipolar. Its emitter area is the
source or drain area that the kit's model computes from w and ng (6.45 um2 of source and 5.7 um2
of drain for a 30 um device of 12 fingers). An NPN has base and collector on the body, and a PNP
is the kit's pnpMPA with its base on the body and its collector on GND. The NPN card and the
setting that zeroes pnpMPA's emitter capacitance are in benches/well_bipolar.lib, which
[spice] include gives to every simulation. characterise/well_bipolar reads the same file, and
its hold_slow_beta20 deck gives the same 1.586 uA with it as before.

`make` writes the subcircuits to build/bench/pump_fbb_wells.spice and pump_twin_wells.spice,
and the benches' measurement takes the junctions of the same netlist. `python3 -m obelo.junctions
build/netlist/pump_fbb.spice` lists the 34 junctions of `pump_fbb`.

## Measurement

Each deck writes its waveforms to bench.raw, and `python3 -m obelo.measure BENCH`, the bench's
post script, computes every figure from that file. Means and charges are trapezoidal integrals
over the sampled points, and the window of the last cycles starts a whole number of clock periods
before the end of the run, the period taken from CK's rising edges.

| figure | computed as |
|---|---|
| `vout` | mean V(VLOAD) over the last 50 cycles, the load's side of the switch |
| `efficiency_pct` | mean V(VLOAD) times the load current over the mean power that VIN, CK and CKB deliver, over the last 50 cycles. ngspice gives a source's current into its positive terminal, so a source that delivers power carries a negative current |
| `release_v`, `release_us` | VOUT and time where VLOAD first rises through VOUT / 2 with VOUT above 0.1 V |
| `release_margin_v` | mean V(VOUT) over the last 50 cycles less `release_v` |
| `ratio` | mean current into Vfbb over the mean current into Vtwin, over the last 50 cycles |
| `time_us` | first rising crossing of V(VOUT) through 0.8 V, interpolated between samples |
| `forward_v` | largest V(p side) - V(n side) of any junction over the run, over the last 50 cycles in the gain bench, and from rest to the first crossing of 0.8 V in the start-up bench |
| `mismatch_pct` | 100 times the difference of the mean charges that the pump delivers in a CK-high and a CKB-high half over their mean, each the charge through Vpump into the output capacitor and through Vsense into the load, halves from the rising to the falling crossing of each clock through its midpoint, over the last 6 cycles |
| `drift_pct` | the least-squares slope of the charge delivered in each whole cycle of the phase bench's window, from one CK rise to the next, times the number of cycles, over the mean charge per cycle, either way. The rows phase_drift and phase_drift_nominal hold it to 0.5 % |
| `vload_40us`, `vload_100us` | mean V(VLOAD) over the last 50 cycles before the next outage or the end of the run, named by the length of the outage before them. An outage is an interval with VIN under half its highest value |

The gain bench starts both pumps near their held state (.ic), the stage outputs at values between
those of the three corners, each U at its stage's input and each D at its output, because the
twin at slow_cold needs about 60 us from rest to settle at 0.9 V. Its forward bias is taken over
the settled window. Started from rest instead, VOUT held at 0.9 V forward-biased the stage-2 well
over U2 by up to 0.88 V in the first step, a state that no pump reaches. The script still prints
the largest forward bias of the whole run as a comment line.

A missing, truncated or garbled raw file, a run shorter than the cycles to average, a clock with
too few edges, a junction net without a vector, a ratio over a current that is not positive, a
VOUT that never reaches 0.8 V, a load run whose window starts fewer than 100 cycles after the
switch releases and a phase run whose window holds fewer than two whole cycles each stop the
script with a message and a non-zero exit, and signoff then fails
the row. tests/test_measure.py, tests/test_switch_measure.py and tests/test_junctions.py hold these
cases, among them a start-up run that stops just before 0.8 V, a load run cut off three cycles
into its window after release, and phase runs that drift 0.49 % and 0.51 % each way, which meet
and miss the drift rows of signoff/pump.toml.

## Hand checks

tests/test_hand_checks.py runs a small deck for each kind of figure in tests/cases/hand/ through
the same code and compares the figure with a value worked by hand. These results come from
`python3 -m pytest -q tests/test_hand_checks.py`.

| figure | deck | by hand | measured | tolerance |
|---|---|---|---|---|
| charge in a CK-high half | one stage with ideal switches, 4 pF on U, 0.4 V in, 0.6 V out | 4 pF x 0.2 V = 800 fC | 800.015 fC | 0.1 % |
| charge in a CKB-high half | the same stage, 2 pF on D | 2 pF x 0.2 V = 400 fC | 400.000 fC | 0.1 % |
| mismatch | the same stage | 400 / 600 = 66.667 % | 66.668 % | 0.1 % |
| gain ratio | two ideal stages of 3 pF and 2 pF held at 0.6 V | 12 uA / 8 uA = 1.5, FBB side over twin | 1.500000 | 0.1 % |
| forward bias | kit PMOS with source at 0.6 V over its well at 0 V, kit NMOS with body at 0.6 V over its source | +0.6 V, with 4.04 uA and 6.07 uA of junction current | +0.6 V | 1 uV |
| forward bias reversed | the same devices reversed | -0.6 V, with 99 pA and 4.9 pA | -0.6 V | 1 uV |
| start-up time | PWL VOUT from 1.0 V down to 0.5 V and up through 0.8 V | 3 us + 0.3 / 0.25 us = 4.2 us, not the falling crossing at 1.4 us | 4.2000 us | 1 ns |
| efficiency | VIN of 0.4 V into 400 kOhm, each clock into 1 kOhm and 4 pF with 10 ps edges | 0.4 / (0.4 + 2 x 6.4) = 3.030 % | 3.033 % | 0.5 % |

The ideal stage drives each plate from a buffered copy of its clock that moves only while every
switch is open, because a plate on the clock itself moves while its switches still conduct.
The kit devices of the forward-bias check are 400 in parallel, so that the junction current at
0.6 V lies well above leakage.

## Run lengths and steps

| bench | cycles | steps a cycle | why |
|---|---|---|---|
| load | 151 after release and at least 500, at most 2,000 | 10 | the window of the last 50 cycles starts 100 cycles after the switch releases, and VLOAD still creeps up for about 40 us after start at typical and fast_hot |
| gain | 200 | 20 | from the initial voltages above, the ratio settles within the first 50 cycles at typical and fast_hot, and reads 3 % low at slow_cold (Results) |
| startup | 10 after VOUT reaches 0.8 V, at most 800 | 20 | the start-up ends at 0.8 V, and slow_cold reaches it at 62 us |
| phase | 12, the last 6 measured | 600 | each mismatch sample settles at its own VOUT a few mV from the nominal state, with a time constant of about four cycles through the 20 pF (Phase balance) |
| phase_hot | 12, the last 6 measured | 1,200 | as phase, and at fast_hot 600 steps read 0.9 points low (below) |
| switch_ramp | 20,500 steps of 1 us | | 0.16 mV a step, slow beside the detector's settling |
| restart | 750 | 10 | 5 us settled, 40 us off, 30 us on |
| restart_long | 1,350 | 10 | 5 us settled, 100 us off, 30 us on |

The load and start-up decks stop on their own waveforms, because the corners are locked and the
run that a figure needs differs by corner. Each `.control` block sets a breakpoint with `stop
when`, and once it is reached sets a second one at the time computed from the first and resumes.
The start-up deck stops 10 cycles after VOUT first passes 0.8 V. The load deck senses the release
as the measurement reads it, where VLOAD passes VOUT / 2, through a controlled source that holds
half of VOUT on a node of the bench. It looks for that only once VLOAD has passed 0.3 V, half the
0.6 V floor that switch_v_on sets on the release level, because both start at ground. It stops 151
cycles after the release, or at 500 cycles where that comes later. The measurement refuses a window
that starts fewer than 100 cycles after the release, and the deck runs one cycle more than it needs.
Where a breakpoint is never reached the run goes on to its last cycle, 800 for the start-up and
2,000 for the load, and the figure then fails its row. A first version counted the 151 cycles from
VLOAD passing 0.3 V, which at slow_cold comes 9 cycles before the release, and the measurement
refused its run. tests/test_bench_stops.py runs both decks' own run blocks on ideal sources and
checks where each stops.

characterise/run_length/cut_load.py measures the load bench's figures on its waveforms cut off
at earlier times. On the 1,100-cycle waveforms of the CI run at commit e2c3ee6 it gave these.

| corner | release | cut at | mean VLOAD | efficiency |
|---|---|---|---|---|
| typical | 13.84 us | 110 us, the whole run | 1.30564 V | 13.6031 % |
| typical | | 23.94 us, 101 cycles after release | 1.30206 V | 13.5583 % |
| typical | | 28.94 us, 151 cycles after release | 1.30401 V | 13.5961 % |
| typical | | 43.94 us, 301 cycles after release | 1.30534 V | 13.6227 % |
| typical | | 50 us, the deck's stop | 1.30553 V | 13.6174 % |
| typical | | 53.94 us, 401 cycles after release | 1.30560 V | 13.6154 % |
| slow_cold | 94.45 us | 110 us, the whole run | 1.42658 V | 58.3584 % |
| slow_cold | | 104.55 us, 101 cycles after release | 1.42186 V | 58.1844 % |
| slow_cold | | 109.55 us, 151 cycles after release, the deck's stop | 1.42639 V | 58.3498 % |
| fast_hot | 11.04 us | 110 us, the whole run | 1.08771 V | 5.98636 % |
| fast_hot | | 21.14 us, 101 cycles after release | 1.08405 V | 5.95658 % |
| fast_hot | | 26.14 us, 151 cycles after release | 1.08612 V | 5.96473 % |
| fast_hot | | 41.14 us, 301 cycles after release | 1.08742 V | 5.98422 % |
| fast_hot | | 50 us, the deck's stop | 1.08765 V | 5.98585 % |
| fast_hot | | 51.14 us, 401 cycles after release | 1.08766 V | 5.98598 % |

At typical and fast_hot VLOAD still rises by about 3.3 mV from 100 to 300 cycles after release and
by under 0.3 mV in the 100 cycles after that, so a stop 151 cycles after release alone would read
1.6 mV low there. The floor of 500 cycles keeps those corners within 0.11 mV and 0.06 mV of the
whole run. At slow_cold VLOAD is still rising at 110 us, and the deck's stop reads 0.19 mV under
the 1,100-cycle run. Each cut reads under the longer run, which is the safe side of a minimum.
The CI run at commit cdd8f72, whose load deck stops there, gave the same figures as the cuts at the
deck's stop to all six digits, but for an efficiency of 5.98586 % at fast_hot.

The figures were compared at other step counts on the extracted `pump_fbb` at typical with
`signoff sim`, before the load switch was added. In the load bench 10, 20 and 50 steps gave VOUT
within 0.1 mV and efficiency within 1 %, so the load bench now takes 10 steps a cycle for its
longer run. In the gain bench 20 steps gave a ratio 0.15 % under and a forward bias 21 mV under the
figures of 100 steps, whose shorter steps catch more of each peak. The phase figure needs many
steps, because the charge of a half is a small difference of large currents at the clock edges.
On the nominal pump 300, 400, 600, 800 and 1200 steps gave 3.52 %, 3.75 %, 3.97 %, 4.00 % and
4.02 %, and 600 steps lie within 0.05 points of 1200. With the well bipolars, probes of the deck on
the cells of commit c99a2f1 gave sample 15 at typical 9.98 % at 600 steps against 10.10 % at 1,200,
and sample 4 at fast_hot 9.22 % at 600 steps against 10.17 % at 1,200. So phase_hot takes 1,200
steps, and the phase bench keeps 600, which reads about 0.1 point low at typical. Tighter
tolerances at 600 steps did not stand in for the shorter steps at fast_hot: trtol = 1 gave 10.26 %,
reltol = 1e-4 gave 10.46 %, and the gear method lost the charge balance altogether.

## Phase balance

The half-phase charge is sensitive to the layout. At typical each half carries about 53 fC into
the 1 uA load, which is only 13 mV of headroom on a 4 pF capacitor, so a millivolt of difference
between the swings of U3 and D3 moves the charge by about 8 %. In the first floorplan the steady
trunks ran under the CKB row only, each CKB edge kicked V1, V2 and V4, and the nominal pump read
8.3 % against 0.02 % for the schematic. A Metal4 shield on ground over the trunks brought that to
about 3 % to 4 %. In the second floorplan the steady trunks lie under the wells below a Metal4
plate on ground, U and D of each stage carry the same metal, and the nominal pump reads 0.68 %
(doc/floorplan.md).

### Initial voltages and the settling test

The phase bench starts from initial voltages and measures 6 cycles, so it must start in a settled
state of the pump that it runs. `obelo.measure phase` fits a line to the charge delivered in each
whole cycle of its window and prints how far the line moves across the window, in percent of the
mean charge, as `drift_pct`. The rows phase_drift, on the 40 samples, and phase_drift_nominal, on
the nominal pump, fail a run that drifts by more than 0.5 %. A run that drifts thus fails the
sign-off while its mismatch is still recorded. We first let the measurement refuse such a run with
an error, but signoff counts a row without a value as no catch, and the planted fault cap_halved,
whose pump starts 7 % away from its own state, then went uncaught in the CI run at commit d96ab9b.
With the rows its phase run reads 166.2 % of mismatch and 6.53 % of drift in the CI run at commit
5ca5a18, and the fault run, which runs mismatch_nominal alone, fails it.

The phase deck carries `pump_fbb_wells` on the pump's side of Vpump, so that the current of the
well bipolars is not counted as delivered charge. Its initial voltages are those of the extracted
`pump_fbb` at the end of settled runs of the deck itself, which
`python3 characterise/phase_state/initial.py --raw RUN/bench.raw` read at the last CK rise. The
typical line comes from 40 cycles at 600 steps and the fast_hot line from 30 cycles at 1,200
steps, each started from the settled state of a trial layout of the same change, which runs of 100
to 150 cycles at 200 or 300 steps had brought from the lines before it (characterise/phase_state
gives the runs). At typical VOUT settled at 1.3047 V with V4 at 1.5835 V, and at fast_hot at
1.0835 V with V4 at 1.3078 V. In `signoff sim` on the same cells the 40 samples then drifted at most
0.173 % at typical and 0.204 % at fast_hot, and the nominal pump 0.007 % at typical.

The deck without the bipolars settled in another state, with VOUT at 1.3675 V and V4 at 1.697 V.
The cycle counts below were chosen on that deck, on the cells of the CI run at commit ebef057.

| start | cycles | drift, nominal pump | drift, 40 samples | runs over 0.5 % |
|---|---|---|---|---|
| the first floorplan's state (VOUT 1.3455 V, V4 1.676 V) | 8 | -27.3 % | not run | the nominal |
| the second floorplan's settled state | 8 | -0.025 % | -0.716 % to +0.874 % | 8 of 41 |
| the same | 12 (CI) | -0.025 % | -0.251 % to +0.291 % | none |

From the nominal state each sample settles at its own VOUT a few mV away, with a time constant of
about four cycles through the 20 pF, so the bench runs 12 cycles and measures the last 6. The extra
4 cycles cost about 8 s on each of the 41 runs.

With the well bipolars, the phase deck started from the line of the deck without them (VOUT
1.3647 V, V4 1.6865 V) settled within 200 cycles at VOUT 1.3078 V and V4 1.5806 V, the state
that the load bench reaches from rest (1.312 V and 1.595 V in the CI run at ebef057, with 1.05 uA
of load). The two states at typical that this section named before thus belong to the decks with
and without the bipolars. With them the stage-3 NMOS well on V4 draws about 20 times the junction
current at the same forward bias, and V4 sits about 0.1 V lower. In a probe with a 0 V source in
the sources of each half of the bias NMOS, the bias stage drew 48 fC from VOUT in each half at
typical, almost as much as the load, and any difference between its two halves goes straight into
the mismatch figure.

### What sets the mismatch

We split the worst sample at each corner among the devices. ngspice's expanded listing of a
sample's deck gives each finger's drawn width, length, threshold shift and mobility factor. A copy
of the extracted netlist carries those values on one group of devices and the nominal values on
the rest, and the nominal models then read the mismatch that the group alone makes. The groups add
up to the whole sample within 0.2 point, and the copy with every group drawn reads 10.504 % against
the sample's 10.502 % at typical. These runs used the cells of commit c99a2f1 and the phase deck with
the bipolars.

| devices drawn | typical, sample 15 | fast_hot, sample 4 |
|---|---|---|
| none, the nominal pump | 1.18 % | 1.54 % |
| bias stage | 6.53 % | 2.17 % |
| stage 2 | 5.01 % | 2.20 % |
| stage 1 | 1.61 % | 1.97 % |
| stage-3 NMOS | 1.11 % | 1.31 % |
| stage-3 PMOS | 1.05 % | 8.60 % |
| load switch and dummy devices | 1.20 % | 1.55 % |
| all | 10.50 % | 10.08 % |

At typical the bias stage carries most of it. In sample 15 its two halves drew 49.96 fC and
44.40 fC from VOUT, a difference of 5.6 fC against the 5.3 fC between the pump's halves. Its NMOS
were of the least length, four fingers of 2 um by 0.13 um, whose mean threshold shifts differed by
9.4 mV between the two halves, and whose drawn length varies by 2 nm, 1.5 % of 0.13 um. The bias
NMOS are now 0.3 um long. On the same sample's drawn values, scaled to the longer devices, the
probe read 5.54 %. Results gives the 40 samples of the pump as built.

At fast_hot the stage-3 PMOS carry sample 4. The mean drawn lengths of its two devices differed by
2.0 nm, and their thresholds by 0.1 mV. Stage 3 also carries the worst samples of the pump as
built, which misses at fast_hot (Results): in sample 26 of the trial layout with 0.18 um stage-3
PMOS its NMOS alone read 6.70 % and its PMOS 7.07 %. The row mismatch_hot is the mismatch row at
fast_hot. It fails, and signoff/pending lists it as unmet after the three attempts below.

Three attempts on the stage-3 PMOS at fast_hot missed the row, and characterise/mismatch_hot
holds a record of each, which the row names. The best, 60 um by 0.18 um, read 12.32 % at most and
took restart_40us down to 0.039 V, so the stage-3 PMOS stay 0.13 um long.

## Results

The right-hand column comes from `.ci/run` at commit 5ca5a18, with the bias NMOS 0.3 um long.
`signoff sim signoff/pump.toml BENCH` on the same cells before that run gave the same figures to every
printed digit. The middle column is the CI run at commit 030a4fa, whose bias NMOS were
0.13 um long and whose phase deck had no well bipolars and 1.05 uA of load. vout_1u and core_area
hold, and mismatch holds at typical and fails at fast_hot. Every other row of the specification
misses at one corner at least, and signoff/pending lists each with its figure.

| row | limit | corner | CI at 030a4fa | CI at 5ca5a18 |
|---|---|---|---|---|
| vout_1u | at least 0.9 V | typical, slow_cold, fast_hot | 1.310, 1.440, 1.093 V | 1.306, 1.437, 1.089 V |
| fbb_gain | at least 1.2 | typical, slow_cold, fast_hot | 1.695, 6.59, 1.007 | 1.692, 6.58, 1.012 |
| startup | at most 50 us | typical, slow_cold, fast_hot | 2.70, 55.9, 1.45 us | 2.70, 57.0, 1.45 us |
| forward_load | at most 0.45 V | typical, slow_cold, fast_hot | 0.764, 0.769, 0.730 V | 0.763, 0.769, 0.724 V |
| forward_gain | at most 0.45 V | typical, slow_cold, fast_hot | 0.676, 0.674, 0.695 V | 0.673, 0.684, 0.690 V |
| forward_startup | at most 0.45 V | typical, slow_cold, fast_hot | 0.651, 0.589, 0.620 V | 0.662, 0.678, 0.608 V |
| mismatch | at most 10 % in each of 40 samples | typical | 0.03 % to 3.94 %, median 1.04 %, without the bipolars | 0.19 % to 6.05 %, median 1.14 % |
| mismatch_hot | at most 10 % in each of 40 samples | fast_hot | not run | 0.61 % to 15.03 %, median 4.75 %, 9 over 10 % |
| core_area | at most 30,000 um2 | | 29,708 um2 | 29,708 um2 |
| efficiency (stretch) | at least 50 % | typical, slow_cold, fast_hot | 13.5, 59.6, 6.0 % | 13.2, 57.9, 5.9 % |

The project's own rows are these. doc/load_switch.md gives the switch's figures in full.

| row | limit | corner | CI at 030a4fa | CI at 5ca5a18 |
|---|---|---|---|---|
| switch_v_on | at least 0.6 V | typical, slow_cold, fast_hot | 0.937, 1.267, 0.743 V | 0.937, 1.267, 0.743 V |
| switch_current_low | at most 5 nA | typical, slow_cold | 6.92, 0.21 nA | 6.92, 0.21 nA |
| switch_current_low_hot | at most 50 nA | fast_hot | 27.1 nA | 27.1 nA |
| switch_current_on | at most 50 nA | typical, slow_cold, fast_hot | 33.8, 24.2, 72.6 nA | 33.8, 24.2, 72.6 nA |
| switch_drop | at most 10 mV | typical, slow_cold, fast_hot | 3.34, 1.70, 3.49 mV | 3.34, 1.70, 3.49 mV |
| mismatch_nominal | at most 10 % | typical | 0.68 %, without the bipolars | 1.00 % |
| phase_drift | at most 0.5 % in each of 40 samples | typical | 0.002 % to 0.291 % | 0.005 % to 0.173 % |
| phase_drift_nominal | at most 0.5 % | typical | 0.025 % | 0.007 % |
| phase_drift_hot | at most 0.5 % in each of 40 samples | fast_hot | not run | 0.003 % to 0.204 % |
| restart_40us | at least 0.9 V | slow_cold | 0.049 V | 0.048 V |
| restart_100us | at least 0.9 V | slow_cold | 0.053 V | 0.053 V |
| oxide_load, oxide_startup, oxide_switch, oxide_restart, oxide_restart_long | at most 1.32 V | typical, slow_cold, fast_hot | no row | no row |

The oxide rows hold oxide_v, the largest voltage from gate to source, drain or body of any LV
device over each run, as the plan asks. No bench prints it yet, so each row fails for the missing
figure and signoff/pending lists them as not built.

With the well bipolars and 1.00 uA the phase deck on the cells of commit c99a2f1, whose bias NMOS
were 0.13 um long, read 0.05 % to 10.50 % at typical, median 1.77 %, and sample 15 failed the row.
The same seeds at fast_hot, run in copies of the deck with an ideal 1.00 uA sink, read 0.15 % to
19.84 %, median 6.05 %, with 14 samples over 10 %. The bias NMOS of 0.3 um bring typical to 6.05 %
at most, and fast_hot to 15.03 % at most with 9 samples over 10 %, so the mismatch row holds at
typical and fails at fast_hot. The mismatch samples of a new layout are new draws, since
extraction numbers the fingers afresh, and the sample that reads worst moves.

The longer bias NMOS leak less from U4 and D4 into VOUT, so V4 settles 3 mV higher at typical and
holds higher during the start-up at slow_cold. The forward bias of the stage-3 NMOS well over U3
there rises from 0.589 V to 0.678 V, and the row's largest figure from 0.651 V to 0.678 V. The
start-up at slow_cold takes 57.0 us against 55.9 us, and the gain at fast_hot rises from 1.007 to
1.012. The switch's own rows do not move, since `load_switch` is the same cell.

The largest forward bias lies on the stage-1 PMOS well on ground under U1 or D1 in the load bench
and in the gain bench at fast_hot, and on the stage-3 NMOS well on V4 over U3 during the start-up
and in the gain bench at typical and slow_cold. These are the two junctions of design
review finding 10.

### Figures that moved with the run lengths

The CI run at commit e2c3ee6 ran the load bench for 1,100 cycles and the start-up bench for 800
at every corner. Only the figures of those two benches moved, and values.csv of the two runs
agrees in every other figure to all of its digits.

| row | corner | e2c3ee6 | cdd8f72 | why |
|---|---|---|---|---|
| vout_1u | typical | 1.30564 V | 1.30553 V | the window of the last 50 cycles ends at 50 us instead of 110 us, and VLOAD still creeps up |
| vout_1u | slow_cold | 1.42658 V | 1.42639 V | the run ends at 109.55 us instead of 110 us while VLOAD still rises |
| vout_1u | fast_hot | 1.08771 V | 1.08765 V | as at typical |
| efficiency | typical | 13.6031 % | 13.6174 % | the same window |
| efficiency | slow_cold | 58.3584 % | 58.3498 % | the same window |
| efficiency | fast_hot | 5.98636 % | 5.98586 % | the same window |
| forward_startup | typical | 0.760644 V | 0.651911 V | the figure now ends at 0.8 V, and the old one came at 66.2 us from the unloaded pump long after the start-up |
| forward_startup | slow_cold | 0.763098 V | 0.60298 V | the old one came at 80.0 us, the last step of the run |
| forward_startup | fast_hot | 0.723322 V | 0.619583 V | the old one came at 19.8 us |

Before, the start-up bench's forward bias was its largest over 80 us, and each of the three came
from the stage-1 PMOS well on ground under U1 of the unloaded pump settled at VOUT of about 1.4 V.
The row's own name and the start-up row end the start-up at VOUT = 0.8 V, so forward_startup now
takes the largest from rest to that crossing. The loaded pump from rest to its settled state is
the load bench's, and forward_load holds it at 0.761 V to 0.765 V on that same well. No row holds
the unloaded pump after its start-up any longer. The script still prints the largest over the
whole run as a comment line.

The planted fault cap_halved halves C1U in the schematic, and so in the layout. It is held to
mismatch_nominal, the phase bench's nominal run, so that the fault reruns one phase run where the
mismatch row would rerun 40. In the CI run at commit 5ca5a18 the nominal mismatch is 166.2 % with
it, against 1.00 % without, and the row fails as it must. Its pump also starts 6.53 % away from its
own settled state, which phase_drift_nominal would fail. The layout draws the halved capacitor's two units
nearest the band and leaves its two outer cells empty. The planted fault switch_closed ties the gate of the switch's pass
device to ground in the schematic, and so in the layout. The switch bench then reads a release at
0.370 V at typical, 0.456 V at slow_cold and 0.269 V at fast_hot, where the pass device first
carries the load's 1 uA, and switch_v_on fails at every corner as it must. The fault
dummy_strip_missing removes one strip of every dummy ring in the layout only, and the dummy-ring
check flags `moscap_test` (doc/primitives.md).

## Time

signoff runs two simulations at a time on the two cores, in the order of the rows, beside DRC,
extraction and LVS. The times below are those of each run, from its deck to the end of its post
script, in the run of `.ci/run` at commit 5ca5a18 on two cores of an eight-core machine, whose other
cores ran trial simulations at the same time.

| bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| load | 107 s | 180 s | 103 s |
| startup | 13 s | 137 s | 9 s |
| gain (200 cycles, two pumps) | 111 s | 103 s | 132 s |
| phase, 40 samples and the nominal pump, 600 steps | 25 s to 44 s, median 33 s | | |
| phase_hot, 40 samples, 1,200 steps | | | 41 s to 51 s, median 46 s |
| switch_ramp | 10 s | 10 s | 10 s |
| restart (750 cycles) | | 93 s | |
| restart_long (1,350 cycles) | | 142 s | |

The phase runs with the well bipolars take about 3 s more than the 30 s median without them, and
phase_hot's 40 runs add about 1,840 s of simulation, or 920 s on two cores.

## CI time

`.ci/run` prints the time of each step and signoff that of each check, in the form of the plan's
budget.

| step | 030a4fa, phase without the bipolars | 73f6d6d, phase with them | 5ca5a18, with phase_hot | budget |
|---|---|---|---|---|
| tests | 36 s | 50 s | 42 s | 3 min with install and build |
| DRC, LVS and extraction of eight cells | 122 s | 156 s | 112 s | 5 min |
| benches at three corners, 80 phase samples, switch and restart benches | 1,079 s | 1,206 s | 2,196 s | 40 min |
| faults | 67 s | 71 s | 64 s | 15 min |
| whole run | 20.2 min | 22.9 min | 39.0 min | 60 min |

signoff runs its checks side by side, so the steps overlap and add up to more than the whole. The
run at 030a4fa had 40 phase samples, and the bench budget was 25 min. phase_hot's 40 samples at
1,200 steps take the benches to 36.6 min, so the bench budget is now 40 min within the 60 min of
the whole run. The runs at 73f6d6d and 5ca5a18 shared the machine with trial simulations on its
other cores, and the machine moves these times by half or more from one hour to the next.

What comes next needs the time. By design review case 23 the MOS part on the pumped nodes makes
each pump deck about 1.43 times slower. The pump benches of the run at 5ca5a18 (load, gain,
start-up, both phase decks and restart) took about 4,600 s of simulation, so the MOS part would
add about 1,980 s, or 990 s on two cores, and put the whole run near 56 min. Both restart rows at
typical and fast_hot would add about 1,360 s with the MOS part, or 680 s on two cores, which brings
the estimate past the 60 min. So the MOS part needs the phase decks shortened first, for example a
start nearer each sample's own state. These are estimates from the measured times, not runs.

Before the run lengths changed, the CI runs recorded here were these. At commit cdb4c03, before
the load switch, CI took 2,015 s. At commit 2e5dc77, with the switch, it took 3,144 s (52.4 min),
because the load bench grew from 400 cycles of 20 steps to 1,100 cycles of 10 steps and the
switch_closed fault reran it at three corners. A first arrangement with both outages in one deck,
whose rows signoff started last, took 3,664 s (61.1 min) at commit 70d24ea. At commit 8cdc341,
which added `moscap_test`, it took 3,384 s (56.4 min) with the same benches as 4abb314, whose run
had taken 2,986 s (49.8 min). `moscap_test` alone, in a `signoff run` of that cell only on two
cores, took 22 s of DRC and 1 s each of LVS and extraction.
