# Load switch

## Design

`load_switch` holds the pump's load off VOUT until VOUT has risen, so that `pump_fbb` starts from
rest into its 1 uA load. It is a PMOS pass device from VOUT to VLOAD and an undervoltage detector
that runs from VOUT alone. The schematic is design/load_switch.sch, 29 kit LV devices with no
resistor or capacitor model. Every PMOS body is on VOUT, in one n-well net, and every NMOS body on
ground, in the substrate.

| port | meaning |
|---|---|
| VOUT | the pump's output, which supplies the detector |
| VLOAD | the load's rail, behind the pass device |
| GND | ground and the substrate |

The detector has four parts.

| part | devices | what it does |
|---|---|---|
| reference | MPREF, MNREF, MRA1 to MRA7, MRB1, MRB2, MPK, MNA, MNB, MSTART | a current that grows with VOUT, set by a pseudo-resistor of nine 0.3 um by 10 um PMOS in series from VOUT. MPREF's diode voltage PG and MNB's NM carry it to the mirrors. MSTART's leakage from VOUT starts it |
| sense | MS1, MS2, MS2SW, MD1, MD2 | a PG mirror into a PMOS and an NMOS diode in series, which hold T at two gate-source voltages above ground |
| decision | MPM, MPT, MNJ, MNH, MNHSW | a PG mirror through MPT, gated by T, against NM mirrors to ground on the node X. X rises once VOUT stands a third gate-source voltage above T |
| output | MPI, MNI, MNIL, MPASS | an inverter from X to GATE, its pull-down starved by an NM mirror, and the pass device, 4 um by 0.5 um in four fingers, gate on GATE |

The switch releases when X rises and GATE falls. Two feedback paths give the hysteresis. With the
switch released, GATE is low and MNHSW takes MNH's pull-down off X, and X is high and MS2SW takes
MS2's current off T. Both let X stay high as VOUT falls, until VOUT reaches the drop-out level.

The long devices keep the bias in the nanoampere range.

## Layout

layout/load_switch.py draws the cell from its netlist with the block router of
doc/primitives.md, in rows of at most 120 um. `pump_fbb` places the same block on its side under
the two spare columns of the array and joins its VOUT and GND to their trunks on Metal4
(doc/floorplan.md). The
pass device's 4 um in four fingers keep the drop at 1 uA within 10 mV at every corner.

## Switch bench

benches/switch_ramp.sch runs the extracted `load_switch` alone. VOUT ramps from 0 V to 1.6 V in
10,000 steps of 1 us, holds for 500 steps and ramps back, with the 1 uA NMOS mirror of the other
benches on VLOAD. `python3 -m obelo.measure switch_ramp` prints these figures.

| figure | computed as |
|---|---|
| `v_on` | VOUT where VLOAD first rises through VOUT / 2 with VOUT above 0.1 V, interpolated between samples |
| `v_off` | VOUT where VLOAD falls back through VOUT / 2 after the top of the ramp |
| `hysteresis_v` | `v_on` - `v_off` |
| `i_low_na` | the largest current that the VOUT source delivers while VOUT rises below 0.8 V, before release |
| `i_rise_na` | the same from 0.8 V to 50 mV under `v_on`, where `v_on` lies above 0.8 V |
| `i_after_na` | the largest of that current less the load's, while released and VOUT stands 50 mV clear of both levels |
| `i_on_na` | the larger of `i_rise_na` and `i_after_na` |
| `drop_mv` | the largest VOUT - VLOAD while released with the load carrying at least 0.9 uA |

The row switch_v_on holds `v_on` to at least 0.6 V at every corner, so that the switch stays off
while VOUT rises below 0.6 V. A switch stuck closed conducts from the first step of the ramp and
releases where the pass device first carries the load's 1 uA, far under that floor, so the planted
fault switch_closed is held to this row and costs three short switch runs.

tests/test_switch_measure.py holds each figure just past its limit, both orders wherever a
largest is picked, and missing or garbled waveforms. tests/test_hand_checks.py compares `v_on`
and `v_off` from a transient run of tests/cases/hand/switch_levels.cir with DC sweeps of VOUT up
and down on the same schematic switch at typical. At commit 2e5dc77 its deck gave 0.921 V and
0.701 V from the ramp against 0.917 V and 0.710 V from the sweeps. The test allows 20 mV, against
0.22 V between the two levels, so a swapped edge or sense fails it.

## Restart

The restart benches start `pump_fbb` from its settled state at slow_cold, with 20 pF on VOUT and
the 1 uA load on VLOAD. After 5 us, VIN and both clocks go away for 40 us in benches/restart.sch,
and each run ends 30 us after they return. make writes the restart_long deck from the restart deck
with a 100 us outage, so that both start from the same initial voltages.
`python3 -m obelo.measure restart --cycles 50` prints the mean VLOAD over the last 50 cycles,
named by the length of the outage before them (`vload_40us`, `vload_100us`). The rows
restart_40us and restart_100us hold both to at least 0.9 V at slow_cold only, for the CI time
that their reason in signoff/pump.toml gives. The two outages have a deck each so that they run
side by side on CI's two cores.

## Results

These figures come from `.ci/run` on a fresh clone of main at commit 2e5dc77, run on two cores.
`signoff run signoff/pump.toml` ran the switch bench on the extracted `load_switch` and the load,
start-up and restart benches on the extracted `pump_fbb`.

| figure | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| `v_on`, switch_v_on | at least 0.6 V | 0.941 V | 1.270 V | 0.746 V |
| `v_off` | | 0.683 V | 1.041 V | 0.642 V |
| `hysteresis_v` | | 0.258 V | 0.229 V | 0.104 V |
| `i_low_na`, below 0.8 V | at most 5 nA (50 nA at fast_hot) | 6.94 nA | 0.23 nA | 27.4 nA |
| `i_rise_na`, 0.8 V to release | | 11.8 nA | 15.2 nA | none read |
| `i_after_na`, after release | | 33.2 nA | 23.8 nA | 72.7 nA |
| `i_on_na` | at most 50 nA | 33.2 nA | 23.8 nA | 72.7 nA |
| `drop_mv` at 1 uA | at most 10 mV | 3.38 mV | 1.71 mV | 3.50 mV |
| VOUT in the load bench | | 1.307 V | 1.431 V | 1.090 V |
| VLOAD in the load bench, `vout` | at least 0.9 V | 1.306 V | 1.427 V | 1.088 V |
| start-up to 0.8 V | at most 50 us | 2.75 us | 61.9 us | 1.50 us |
| start-up before the switch, commit 8b7a283 | | 2.71 us | 61.0 us | 1.45 us |
| VLOAD after 40 us without supply | at least 0.9 V | not run | 0.049 V | not run |
| VLOAD after 100 us without supply | at least 0.9 V | not run | 0.057 V | not run |

At fast_hot the switch releases below 0.8 V, so no current is read between 0.8 V and release.
The start-up figures before the switch come from `signoff sim signoff/pump.toml startup` on a
fresh build of commit 8b7a283, the last commit without it: 2.705 us, 61.025 us and 1.452 us. The
switch costs 0.91 us of start-up at slow_cold and 0.05 us at typical and at fast_hot.

### Window

The levels are judged against the extracted pump at the same corner. We held VOUT of `pump_fbb`
with its switch at eleven levels from 0.5 V to 1.5 V in copies of the gain bench's decks and read
the mean current over the last 50 of 200 cycles (`characterise/switch_window/iv.py` on the decks of
`signoff sim signoff/pump.toml gain` at commit 413e9bd). The open VOUT is where that current
falls through zero, and the floor is the lowest VOUT where it reaches 1.05 uA, the load and the
detector's current. Both are linear interpolations between the 0.1 V steps.

The current, with its change from the 50 cycles before in brackets, is this.

| held VOUT | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0.5 V | 8.791 uA (+0.000) | 0.548 uA (-0.047) | 16.477 uA (+0.000) |
| 0.6 V | 9.334 uA (-0.000) | 0.642 uA (-0.050) | 16.434 uA (+0.000) |
| 0.7 V | 9.876 uA (+0.001) | 0.753 uA (-0.045) | 16.131 uA (+0.001) |
| 0.8 V | 10.367 uA (+0.001) | 0.944 uA (-0.004) | 15.205 uA (+0.005) |
| 0.9 V | 10.593 uA (+0.003) | 1.205 uA (+0.001) | 12.729 uA (+0.002) |
| 1.0 V | 10.514 uA (+0.003) | 1.532 uA (+0.003) | 8.293 uA (+0.003) |
| 1.1 V | 9.878 uA (+0.000) | 1.918 uA (-0.006) | -0.704 uA (-0.001) |
| 1.2 V | 7.603 uA (+0.000) | 2.202 uA (+0.062) | -32.454 uA (-0.001) |
| 1.3 V | 1.685 uA (-0.001) | 2.188 uA (+0.134) | -162.913 uA (-0.016) |
| 1.4 V | -24.704 uA (+0.002) | 1.587 uA (+0.097) | -713.048 uA (-0.106) |
| 1.5 V | -160.183 uA (+0.001) | -2.265 uA (+0.001) | -3127.862 uA (+0.005) |

| corner | V_on | open VOUT | V_on margin, at least 0.1 V | V_off | floor | V_off margin |
|---|---|---|---|---|---|---|
| typical | 0.941 V | 1.306 V | 0.365 V | 0.683 V | under 0.5 V, 8.79 uA there | over 0.18 V |
| slow_cold | 1.270 V | 1.441 V | 0.171 V | 1.041 V | 0.841 V | 0.200 V |
| fast_hot | 0.746 V | 1.092 V | 0.346 V | 0.642 V | under 0.5 V, 16.48 uA there | over 0.14 V |

Every level holds the window. At slow_cold the current near 1.3 V still rose by up to 0.13 uA
between the last two windows of 50 cycles, so the open VOUT there reads a little low.

In the load bench the switch releases later than the switch bench's V_on. VOUT passes V_on before
the detector has settled, and the switch releases 10 us to 20 us later, near the VOUT that the
pump reaches open. `python3 characterise/switch_window/lag.py` reads this from the CI run of the
results above.

| corner | V_on | VOUT passes V_on | release | lag | VOUT at release |
|---|---|---|---|---|---|
| typical | 0.941 V | 3.25 us | 13.84 us | 10.59 us | 1.307 V |
| slow_cold | 1.270 V | 74.15 us | 94.45 us | 20.30 us | 1.444 V |
| fast_hot | 0.746 V | 1.35 us | 11.04 us | 9.69 us | 1.087 V |

### Restart

The restart rows miss at slow_cold. When VIN and the clocks go away, the load drains the 20 pF
at about 50 mV/us. The detector does not follow. Its NMOS mirrors, whose gate NM sits near 0.24 V
at slow_cold, pull X down far too weakly to move it against VOUT, so X rides down with VOUT, GATE
stays low, and the switch stays released until VOUT is too low for the pass device to conduct.
VOUT is down to 0.31 V 25 us after the supply goes. When the supply returns, GATE is still low.
The load takes 0.4 uA to 0.7 uA through the pass device while VOUT sits between 0.41 V and
0.47 V, and the pump, whose bodies are still far from their settled voltages, does not climb past
it. It settles near 0.4 V with V2 at 0.23 V, under VIN.

`python3 characterise/switch_restart/probe.py` edits copies of the 40 us restart deck at
slow_cold, each with one change, and runs each for 80 us. The figures below come from its run on
the deck that `signoff sim signoff/pump.toml restart --corner slow_cold` wrote at commit 49707fe.
Each is a mean over the microsecond before the time named, since VLOAD and the load current move
within each clock cycle. At 45 us the supply returns, and at 80 us it has been back for 35 us.

| variant | change | VOUT, VLOAD, load current at 45 us | the same at 80 us |
|---|---|---|---|
| as_drawn | none | 0.272 V, 0.001 V, 0.016 uA | 0.407 V, 0.043 V, 0.427 uA |
| load_off_on_return | the load's reference current off at 45 us, as the supply returns | 0.272 V, 0.001 V, 0.016 uA | 1.462 V, 1.462 V, 0.000 uA |
| load_off_at_12us | the same at 12 us, where VOUT passes 1.03 V | 1.027 V, 1.027 V, 0.000 uA | 1.464 V, 1.464 V, 0.000 uA |
| hold_t | 100 fF from T to ground | 0.281 V, 0.001 V, 0.016 uA | 0.397 V, 0.041 V, 0.413 uA |
| hold_nm | 500 fF from NM to ground | 0.337 V, 0.001 V, 0.020 uA | 0.433 V, 0.046 V, 0.449 uA |
| clocks_off_switch | every extracted capacitor between a clock and a node of the switch moved to ground | 0.273 V, 0.001 V, 0.016 uA | 0.399 V, 0.036 V, 0.406 uA |
| droop | a PMOS diode from VOUT onto a 200 fF node, and a PMOS from that node to GATE, gated by VOUT | 0.792 V, 0.000 V, 0.001 uA | 1.431 V, 1.429 V, 1.071 uA |

With the load taken off as the supply returns, or taken off at 12 us where VOUT passes the
drop-out level of the switch bench, the pump recovers, so the pump itself restarts once the load
is off. More capacitance on T or NM does not make the detector follow, nor does moving the
switch's coupling to the clocks onto ground. A charge-held drop-out path does. A PMOS diode
charges a 200 fF node from VOUT, and a PMOS from that node to GATE, gated by VOUT, turns on once
VOUT has fallen a threshold below it. In the probe it opened the switch as VOUT passed about
0.8 V, and VOUT held 0.79 V through the outage. About 5 us after the supply returned, with VOUT
near 1.1 V and GATE still near 0.65 V, the pass device conducted again, and VLOAD was back at
1.429 V with the full load by 80 us. The probe's capacitor is ideal. Drawn, it would be a MIM
capacitor of about 130 um2, since the kit's LV models carry gate current and an LV MOS capacitor
on VOUT would spend the detector's current budget. That is a design change to the switch, with
its own layout and benches, and is not made here.

## Unmet rows

| row | figure | what it needs |
|---|---|---|
| switch_current_low | 6.94 nA at typical | a detector with less bias or leakage below 0.8 V. A sizing search at schematic level during the design (about 300 evaluations at three corners and two random searches of 220 points, scripts not kept) found no sizing of this circuit under about 7 nA there |
| switch_current_on | 72.7 nA at fast_hot | the same search found none under about 57 nA at fast_hot after release |
| restart_40us, restart_100us | 0.049 V and 0.057 V at slow_cold | a drop-out path that follows a falling VOUT, as in the probe |
