# Benches

The specification's rows are measured by four benches, none of which is built yet. Each will be
drawn in xschem, netlisted into benches/ and run by `signoff run` on the extracted `pump_fbb` at
every corner. This note holds the rules that each bench must follow when it is built.

## Common rules

Every bench drives VIN and both clocks from `{vdd}`, with ideal 10 MHz clocks of 50 % duty cycle,
and probes V1, V2, V4 and every U and D through the labels of the layout. Forward bias is computed
for every body, well and ring junction as V(p side) - V(n side).

The kit's models leave out the vertical bipolars of forward-biased wells. The load, gain and
start-up decks therefore carry an estimate of them at the labelled nodes: an NPN for each isolated
well, with emitter on the well's n+ nodes and base and collector on its body net, and the kit's
pnpMPA for each n-well, with the substrate as collector. A row counts as met only where it passes
with the NPN gain at the high estimate of 20. The cards and their basis are in
characterise/well_bipolar, where at fast_hot they lowered the current held at 0.9 V by 3.9 %.

## Benches

| bench | rows | conditions |
|---|---|---|
| load | vout_1u, forward_load, efficiency | `pump_fbb` from rest on 20 pF with the 1 uA load connected from the start, mean VOUT over the last cycles |
| gain | fbb_gain, forward_gain | `pump_fbb` and `pump_twin` in one deck, VOUT held at 0.9 V, ratio of mean output currents |
| startup | startup, forward_startup | `pump_fbb` from rest onto 20 pF, time to 0.8 V |
| phase | mismatch | charge into VOUT in the CK-high half against the CKB-high half, typical corner, 40 samples with fixed seeds |

The load of the load bench is built from kit devices and conducts only above ground, like the NMOS
mirror of characterise/restart. No ideal switch holds it off until VOUT has risen, because the pump
has no power-good output and the system has only the 0.4 V rail to make one from. At slow_cold the
pump as first sized does not start from rest into such a load, and it does not recover once an
outage of 40 us has emptied the output capacitor (characterise/restart). vout_1u therefore stays
pending until the pump starts into its load from rest. If no sizing achieves that, `pump_fbb` gets
a transistor-level load switch with undervoltage release.
