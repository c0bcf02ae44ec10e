# Benches

Four benches measure the specification's rows on the extracted `pump_fbb` and `pump_twin`. Each
is an xschem schematic in benches/, netlisted by `make` into build/bench/, and entered as a
[[bench]] in signoff/pump.toml, so that `signoff run` simulates it at typical, slow_cold and
fast_hot on the netlists that it has just extracted. The phase bench also runs its 40 mismatch
samples at typical.

| bench | rows | what it runs | figures |
|---|---|---|---|
| load | vout_1u, forward_load, efficiency | `pump_fbb` from rest into 20 pF and the 1 uA load, 400 cycles | `vout`, `forward_v`, `efficiency_pct`, `iload_ua` |
| gain | fbb_gain, forward_gain | `pump_fbb` and `pump_twin`, each VOUT held at 0.9 V by its own source, 200 cycles | `ratio`, `forward_v`, `fbb_ua`, `twin_ua` |
| startup | startup, forward_startup | `pump_fbb` from rest onto 20 pF, 800 cycles | `time_us`, `forward_v` |
| phase | mismatch | `pump_fbb` into 20 pF and the 1 uA load from its periodic steady state, 8 cycles | `mismatch_pct`, `charge_ck_fc`, `charge_ckb_fc` |

## Common parts

Every bench drives VIN and both clocks from `{vdd}`. The clocks are ideal pulses of 100 ns with
1 ns edges and 49 ns flat tops, so each is high for half of the period at its 50 % level. A deck's
length and its largest time step are counts, `cycles` and `steps` a cycle, in its `.param` line.

The load is an NMOS mirror of two 2 um by 10 um kit devices fed with 0.92 uA, as in
characterise/restart. It conducts only above ground and draws 1.05 uA at 1.31 V at typical.
Nothing switches it, so the load and start-up benches start the pump from rest with the load
connected from the first step. Until the load switch exists, the load sits on VOUT.

The ports V1, V2, V4 and every U and D of both pumps are labelled on Metal3 in the layout, so the
benches reach those nodes on the extracted netlist. The load, gain and start-up decks attach the
well bipolars there, a subcircuit for each pump (`pump_fbb_wells`, `pump_twin_wells`) with the NPN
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
| `vout` | mean V(VOUT) over the last 100 cycles |
| `efficiency_pct` | mean V(VOUT) times the load current over the mean power that VIN, CK and CKB deliver, over the last 100 cycles. ngspice gives a source's current into its positive terminal, so a source that delivers power carries a negative current |
| `ratio` | mean current into Vfbb over the mean current into Vtwin, over the last 50 cycles |
| `time_us` | first rising crossing of V(VOUT) through 0.8 V, interpolated between samples |
| `forward_v` | largest V(p side) - V(n side) of any junction over the run, or over the last 50 cycles in the gain bench |
| `mismatch_pct` | 100 times the difference of the mean charges through Vpump in a CK-high and a CKB-high half over their mean, halves from the rising to the falling crossing of each clock through its midpoint, over the last 6 cycles |

The gain bench starts both pumps near their held state (.ic), the stage outputs at values between
those of the three corners, each U at its stage's input and each D at its output, because the
twin at slow_cold needs about 60 us from rest to settle at 0.9 V. Its forward bias is taken over
the settled window. Started from rest instead, VOUT held at 0.9 V forward-biased the stage-2 well
over U2 by up to 0.88 V in the first step, a state that no pump reaches. The script still prints
the largest forward bias of the whole run as a comment line.

A missing, truncated or garbled raw file, a run shorter than the cycles to average, a clock with
too few edges, a junction net without a vector, a ratio over a current that is not positive and a
VOUT that never reaches 0.8 V each stop the script with a message and a non-zero exit, and
signoff then fails the row. tests/test_measure.py and tests/test_junctions.py hold these cases.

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
| load | 400 | 20 | at typical VOUT reaches its final mean within 0.1 mV by 100 cycles, and at slow_cold the pump stays near 13 mV |
| gain | 200 | 20 | from the initial voltages above, the ratio settles within the first 50 cycles at typical and fast_hot, and reads 3 % low at slow_cold (Results) |
| startup | 800 | 20 | slow_cold reaches 0.8 V at 61 us |
| phase | 8 | 600 | started from the steady state, each half carries its final charge from the first cycle |

The figures were compared at other step counts on the extracted `pump_fbb` at typical with
`signoff sim`. In the load bench 10, 20 and 50 steps gave VOUT within 0.1 mV and efficiency within
1 %. In the gain bench 20 steps gave a ratio 0.15 % under and a forward bias 21 mV under the
figures of 100 steps, whose shorter steps catch more of each peak. The phase figure needs many
steps, because the charge of a half is a small difference of large currents at the clock edges.
On the nominal pump 300, 400, 600, 800 and 1200 steps gave 3.52 %, 3.75 %, 3.97 %, 4.00 % and
4.02 %, and 600 steps lie within 0.05 points of 1200.

## Phase balance

The half-phase charge is sensitive to the layout. At typical each half carries about 53 fC into
the 1 uA load, which is only 13 mV of headroom on a 4 pF capacitor, so a millivolt of difference
between the swings of U3 and D3 moves the charge by about 8 %. The first extracted `pump_fbb` gave
8.3 % on the nominal pump, against 0.02 % for the schematic. Averaging each extracted capacitor
with its mirror (U and D, CK and CKB exchanged) in a copy of the netlist found the cause. Averaging
only the capacitors between the clocks and the steady nets brought the mismatch to 0.28 %, while
averaging only those to ground left 7.05 %. The steady trunks (VIN, V1, V2, VOUT and V4) run
under the bottom row, whose Metal5 plates are all CKB, and coupled 3.7 fF to 6.7 fF to CKB against
0.5 fF to 2.3 fF to CK. Each CKB edge kicked V1, V2 and V4.

`pump_fbb` and `pump_twin` now carry a Metal4 shield on ground over the steady trunks, between the
array's Metal4 tracks, tied to the ground trunk (doc/floorplan.md). It brought the CKB coupling
down to 2.4 fF to 3.1 fF against 0.4 fF to 1.1 fF to CK, and the nominal mismatch to about 4 %.
The rest passes through the gaps that the Metal4 spacing rule M4.f keeps around each track.

## Results

These figures come from `.ci/run` on a fresh clone of main at commit cdb4c03, run on two cores.
`signoff run signoff/pump.toml` simulated every bench on the netlists that it had extracted from
the layouts just built. The mismatch row holds in every sample, and every other row but
core_area misses at one corner at least. signoff/pending lists each with its figure.

| row | limit | typical | slow_cold | fast_hot | worst margin |
|---|---|---|---|---|---|
| vout_1u | at least 0.9 V | 1.309 V | 0.013 V | 1.093 V | -0.887 V at slow_cold |
| fbb_gain | at least 1.2 | 1.739 | 6.98 | 1.020 | -0.180 at fast_hot |
| startup | at most 50 us | 2.71 us | 61.0 us | 1.45 us | -11.0 us at slow_cold |
| forward_load | at most 0.45 V | 0.760 V | 0.387 V | 0.726 V | -0.310 V at typical |
| forward_gain | at most 0.45 V | 0.680 V | 0.676 V | 0.692 V | -0.242 V at fast_hot |
| forward_startup | at most 0.45 V | 0.761 V | 0.764 V | 0.726 V | -0.314 V at slow_cold |
| mismatch | at most 10 % in each of 40 samples | 1.72 % to 7.22 %, median 3.72 % | | | +2.78 % |
| core_area | at most 30,000 um2 | 27,524 um2 | | | +2,476 um2 |
| efficiency (stretch) | at least 50 % | 13.9 % | 0.56 % | 6.0 % | -49.4 % at slow_cold |

At slow_cold the pump started from rest into its load stays at 13 mV, as characterise/restart
found at schematic level. There the load takes 0.17 uA, and the largest forward bias comes at the first
clock edge. The pump reaches 0.8 V there in 61.0 us without the load, against 42.5 us at
schematic level. By the rule of design review finding 13 the wiring of 72 fF to 105 fF on each
pumped node is worth 13 us to 19 us (doc/floorplan.md), while the well bipolars moved the
schematic start-up by 0.1 us (characterise/well_bipolar). The gain ratio at fast_hot is
12.72 uA over 12.48 uA. At slow_cold the twin holds only 0.17 uA at 0.9 V, and its V2 is still
settling at the end of the run. A run of 1,000 cycles from rest with `signoff sim` gave 7.20 there, 3 % above the 6.98
of 200 cycles, which changes no verdict.

The largest forward bias lies on the stage-1 PMOS well on ground under U1 in the load and
start-up benches, and on the stage-3 NMOS well on V4 over U3 or the same stage-1 well in the gain
bench. These are the two junctions of design review finding 10.

The planted fault cap_halved halves C1U in the schematic, and so in the layout. Its mismatch is
147 % to 156 % over the 40 samples, against 7.22 % at most without it, and the row fails as it
must.

## Time

signoff ran two simulations at a time on the two cores. The times are those of each run, from its
deck to the end of its post script.

| bench | typical | slow_cold | fast_hot |
|---|---|---|---|
| load (400 cycles) | 143 s | 120 s | 131 s |
| gain (200 cycles, two pumps) | 129 s | 117 s | 143 s |
| startup (800 cycles) | 221 s | 181 s | 194 s |
| phase (8 cycles, each of 40 samples) | 15 s to 26 s, median 19 s | | |

The faults took 853 s, most of it the 40 samples of the phase bench that cap_halved reruns on a
single core.

## CI time

The plan's budget was an estimate until the benches ran on the extracted pumps. The same CI run
gives these times, which `.ci/run` prints for each step and signoff for each check.

| step | budget in the plan | measured |
|---|---|---|
| install, tests and build | 10 min | 59 s (10 s, 30 s and 19 s) |
| DRC, LVS and extraction of six cells | 5 min | 122 s, beside the benches |
| load, gain and start-up benches at three corners | 14 min | 784 s from the first run to the last |
| 40 samples of the phase bench | 5 min | 488 s, partly beside the start-up runs |
| faults | 15 min | 853 s |
| whole run | 60 min | 2,015 s (33.6 min) |

The spec check took 1,088 s in all. The load switch's bench and the restart bench of the next
issue have 26 minutes left for them.
