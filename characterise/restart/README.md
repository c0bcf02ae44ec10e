# Load restart and start from rest

## Design

These decks run `pump_fbb` at schematic level at slow_cold to see whether it restarts, or starts
from rest, into a load that conducts only above ground. characterise/pump.inc holds the doubler stage and the
pump with the paper's body map. The pump has three stages of 30 um NMOS and 60 um PMOS switches of
0.13 um length and the bias stage with 3 um and 6 um switches. The plan does not size the bias
stage, so its 0.4 pF is a guess taken over from the design review's decks.

| item | value |
|---|---|
| MOS | `.lib cornerMOSlv.lib mos_ss`, -40 C |
| pump capacitors | 3.6 pF, ideal (4 pF at the bcs MIM corner, 0.9 times nominal) |
| bias stage capacitors | 0.36 pF, ideal (0.4 pF at bcs) |
| VIN, clock amplitude | 0.4 V, ideal complementary 10 MHz clocks, 1 ns edges |
| output capacitor | 20 pF |
| start | all nodes at 0 V, VIN and clocks on at t = 0 (`uic`) |

Ideal capacitors are acceptable here because this is a study in characterise/ and no signed-off
block. The extracted pump will add bottom-plate and wiring capacitance on every pumped node.

The loads are listed below. We use the behavioural sink for the restart and the main from-rest case
because it draws exactly 1 uA at any VOUT above about 0.2 V. It therefore differs from the design
review's ideal source only in that it cannot pull VOUT below ground. The kit NMOS mirror checks the
same case with a real device whose knee comes from the kit model.

| load | model | defined in |
|---|---|---|
| 1 uA sink | behavioural current 1 uA (1 - exp(-VOUT / 50 mV)), zero at and below ground | characterise/load.inc, `sink` |
| NMOS mirror | two sg13_lv_nmos of 2 um / 10 um, 0.92 uA reference, 1.00 uA at 0.9 V | characterise/load.inc, `mirror` |
| 900 kOhm | resistor | deck |
| ideal 1 uA | current source, as in the design review | deck |

In the restart decks VIN and both clocks are multiplied by a supply enable that falls to 0 V at 100
us and returns after 20 us or 40 us. The sink is latched on by a power-good switch once VOUT first
passes 0.8 V, as in the plan's load bench, and stays on through the outage.

## Results

Every run simulates 300 us with a 2 ns step. VOUT is the mean over 295 us to 300 us.

| deck | case | VOUT at the end | time to 0.8 V |
|---|---|---|---|
| `restart_20us.cir` | 1 uA sink latched at 0.8 V, 20 us outage | 1.483 V | 42.8 us, and 141.6 us after the outage (21.6 us after power returns) |
| `restart_40us.cir` | the same with a 40 us outage | 0.014 V | 42.8 us, not reached again |
| `rest_sink.cir` | 1 uA sink from rest | 0.014 V | not reached |
| `rest_mirror.cir` | NMOS mirror from rest | 0.020 V | not reached |
| `rest_resistor.cir` | 900 kOhm from rest | 1.456 V | 159.2 us |
| `rest_ideal.cir` | ideal 1 uA source from rest | -8.95 V | not reached |

Before the outage the pump holds VOUT at 1.483 V (mean over 95 us to 100 us) with the sink drawing
1.000 uA. During a 20 us outage the sink discharges 20 pF to 0.492 V, and the pump recovers. A 40 us
outage takes VOUT to 0.25 mV, and the pump then stays dead in the same state as from rest.

From rest into the sink or the mirror, VOUT settles within 50 us at 14 mV and 20 mV, where the pump
delivers only 0.25 uA. The pump then sits with V1 at 0.43 V, V2 at 0.07 V and V4 at 0.39 V
(`rest_sink.cir`). We read this as the paper's body map working against start-up. The stage-2 and
stage-3 PMOS wells sit on VIN and V1, 0.33 V and 0.42 V above their sources, and the stage-2 NMOS
well on VOUT sits 0.42 V below its source V1. The ideal source of the design review drives VOUT to
-8.95 V in 300 us, because the schematic has no ring-to-substrate diode to clamp it. With 900 kOhm
the pump starts, but slowly.

The design review's finding holds for a load that conducts only above ground. The pump does not
start from rest into 1 uA, although VOUT stays at ground instead of falling below it. A restart
succeeds only while the output capacitor keeps VOUT above ground through the outage. With 1 uA and
20 pF that holds for 20 us and fails for 40 us, and we have not searched for the limit between.

## Running

The Makefile copies each deck with characterise/.spiceinit and the include files into its own folder under
`$(RUN)` (default `/tmp/characterise-restart`) and prints the measurements. `.spiceinit` sets the
kit's model path, loads the PSP OSDI module and runs ngspice on one thread.

    make -j3                 # every deck, three at a time
    make restart_20us        # one deck
