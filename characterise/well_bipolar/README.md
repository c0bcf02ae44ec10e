# Parasitic bipolars of the pump wells

## Design

These decks add the vertical bipolars of the forward-biased wells to `pump_fbb` at schematic level
and measure how much they take from the pump. The pump is characterise/pump.inc, which
characterise/restart uses too. It has three stages of 30 um NMOS and 60 um PMOS switches, the bias stage with
3 um and 6 um switches and a guessed 0.4 pF, the paper's body map, and ideal capacitors. Ideal
capacitors are acceptable because this is a study and no signed-off block.

| corner | MOS | temperature | pump capacitors | bias stage | bipolar cards |
|---|---|---|---|---|---|
| typical | `mos_tt` | 27 C | 4 pF | 0.4 pF | `hbt_typ` |
| slow_cold | `mos_ss` | -40 C | 3.6 pF | 0.36 pF | `hbt_typ` |
| fast_hot | `mos_ff` | 85 C | 3.6 pF | 0.36 pF | `hbt_typ` |

Each isolated NMOS well holds a vertical NPN. The n+ sources and drains are the emitter, the p-well
the base and the nBuLay the collector. The body tap and the ring put base and collector on the
well's body net. The kit has no model for it, so we estimate one card, `well_npn` in
benches/well_bipolar.lib, which the sign-off benches read too. `wells.inc` places one for each n+
node of a well of this deck's pump.

| parameter | value | source |
|---|---|---|
| IS | beta times 6.3087e-20 A per um2 of emitter | idsatrbot of the kit's lv NMOS (6.3087e-8 A/m2) |
| reference temperature | 21 C | trj of the kit's lv NMOS |
| XTI, EG | 3, 1.15 V | EG fitted with `junction.cir` |
| BF | beta, 1 or 20 | assumption, see below |
| emitter area, stage 1 to 3 | 13.2 um2 on the stage input, 5.7 um2 on each pumped node | as and ad of sg13_lv_nmos, 30 um in 10 fingers, summed over the pair |
| emitter area, bias stage | 2.04 um2 and 1.02 um2 | as and ad, 3 um in 1 finger |

With beta 1 the card's collector current follows the PSP junction current of the same area. At 27 C
the PSP current is 4 % to 6 % higher from 0.6 V to 0.8 V, because it adds the trench edge. At -40 C
it is 9 % higher at 0.8 V and 45 % higher at 0.6 V, where recombination current, which no bipolar
multiplies, dominates the junction. The card's own base current repeats the junction current that
the MOSFET model already carries, so the deck adds beta + 1 junction currents where silicon adds
beta. We accept that small pessimism.

The kit documents no gain for this device. Its process specification lists only the HBTs, and the
kit's one vertical parasitic model, pnpMPA, has a BF of 1.1. We take beta 1 as the low value and
beta 20 as a pessimistic assumption. An NPN carries electrons through a thin p-well above a heavily
doped buried collector, so its gain can be many times that of the hole-carrying PNP.

Each n-well holding PMOS forms a vertical PNP with the substrate as collector. We use the kit's
pnpMPA (`.lib cornerHBT.lib hbt_typ`) on each p+ node, with base on the well's body net. Emitter
areas are the as and ad of sg13_lv_pmos (24.6 um2 on the stage output and 11.4 um2 on each pumped
node, bias stage 4.08 um2 and 1.14 um2), and collector areas keep the kit's default ratio of 6.67.
benches/well_bipolar.lib zeroes the card's emitter capacitance (`sgp_mpa_cje`), because the PMOS
junction in PSP already carries it. Left in, that capacitance alone cut the held current at
slow_cold from 1.586 uA to 1.49 uA, when the decks still set the parameter themselves. The decks
gave the same 1.586 uA and 8.9 nA of stage-3 NPN current with the card read from
benches/well_bipolar.lib (`make hold_slow_beta20`).

| deck suffix | bipolars |
|---|---|
| none | no cards |
| `_beta1` | NPN beta 1 and pnpMPA |
| `_beta20` | NPN beta 20 and pnpMPA |
| `_npn20` | NPN beta 20 alone |

The hold decks start from rest with VOUT held at 0.9 V by a voltage source and average over 25 us to
30 us. The mean over 20 us to 25 us agrees within 0.02 %. The load decks start 20 pF from rest,
latch a 1 uA sink on once VOUT passes 0.8 V, as the plan's load bench does, and average over 195 us
to 200 us. The sink is the one of characterise/restart, which cannot pull VOUT below ground. We
added the load case at typical because the forward biases, and with them the bipolar currents, are
largest when VOUT is not held.

## Results

The first table gives the output current with VOUT held at 0.9 V (30 us, 1 ns step).

| corner | none | `_beta1` | `_beta20` | `_npn20` |
|---|---|---|---|---|
| typical (`hold_typical*.cir`) | 11.15 uA | 11.12 uA | 11.08 uA | 11.10 uA |
| slow_cold (`hold_slow*.cir`) | 1.586 uA | 1.584 uA | 1.586 uA | 1.588 uA |
| fast_hot (`hold_fast*.cir`) | 13.83 uA | not run | 13.29 uA | not run |

Held at 0.9 V at typical and slow_cold, only the stage-3 NPN draws a visible current, from V4. It
takes 94 nA (beta 1) and 285 nA (beta 20) at typical, and 3.9 nA and 8.9 nA at slow_cold. Every
other card stays below 3 nA. At fast_hot with beta 20 the stage-3 NPN takes 782 nA from V4, and the
stage-1 PMOS well sends 914 nA into the substrate and 543 nA of base current to ground. The held
current falls by 3.9 %. The twin's bodies sit on their sources, so its junctions carry no forward
bias. We take from that reasoning, not from a run, that its bipolars draw nothing, and that the
bipolars lower fbb_gain at fast_hot by the same 3.9 %.
The PNP figures at that level are mostly the charging of the well-to-substrate capacitance as the
wells settle.

The load bench latches the 1 uA sink on at 0.8 V and runs for 200 us with a 2 ns step.

| deck | corner | bipolars | VOUT | time to 0.8 V |
|---|---|---|---|---|
| `load_slow.cir` | slow_cold | none | 1.483 V | 42.4 us |
| `load_slow_beta1.cir` | slow_cold | NPN beta 1 and pnpMPA | 1.476 V | 42.9 us |
| `load_slow_beta20.cir` | slow_cold | NPN beta 20 and pnpMPA | 1.465 V | 42.5 us |
| `load_typical.cir` | typical | none | 1.390 V | 2.45 us |
| `load_typical_beta20.cir` | typical | NPN beta 20 and pnpMPA | 1.322 V | 2.45 us |

Bipolar currents in the load runs. The NPN current is drawn from the well's body net into the n+
nodes. The PNP current is the collector current into the substrate. The stage-1 PMOS well is on
ground, so its base current (165 nA, 148 nA and 1.67 uA in the three columns) goes to ground as
well.

| device | body net | `load_slow_beta1` | `load_slow_beta20` | `load_typical_beta20` |
|---|---|---|---|---|
| stage-1 NMOS well NPN | V2 | 30 nA | 240 nA | 1.09 uA |
| stage-2 NMOS well NPN | V3 (VOUT) | 32 nA | 223 nA | 2.64 uA |
| stage-3 NMOS well NPN | V4 | 5.3 nA | 10.5 nA | 489 nA |
| bias stage NMOS well NPN | V3 | below 0.01 nA | below 0.01 nA | below 0.01 nA |
| stage-1 PMOS well PNP | ground | 97 nA | 87 nA | 1.83 uA |
| stage-2 PMOS well PNP | V0 | 14 nA | 10 nA | 57 nA |
| stage-3 PMOS well PNP | V1 | 17 nA | 12 nA | 167 nA |
| bias stage PMOS well PNP | V4 | below 1 nA | below 1 nA | below 1 nA |

At typical and slow_cold the high-gain NPN estimate changes neither finding. With VOUT held at
0.9 V the current moves by at most 0.6 % there. Into 1 uA VOUT still reaches 1.465 V at slow_cold and
1.322 V at typical. The NPN of the paper's map returns charge from a body net to a lower node of the
same pump, so most of its current is pumped up again, and only the PNP collector current is lost to
the substrate. The currents grow quickly with VOUT. At typical with beta 20 the stage-2 NMOS well
draws 2.6 uA from VOUT, more than the load, and the stage-1 PMOS well sends 1.8 uA into the
substrate. At fast_hot we ran only the held case, where the gain row is in doubt already (design
review, finding 1), and the load case there has not been run.

## Running

The Makefile copies each deck with characterise/.spiceinit and the include files into its own folder under
`$(RUN)` (default `/tmp/characterise-well-bipolar`) and prints the measurements. `.spiceinit` sets
the kit's model path, loads the PSP OSDI module and runs ngspice on one thread.

    make -j3                   # every deck, three at a time
    make hold_slow_beta20      # one deck
    make junction              # the NPN card against the PSP junction
