# Stage-3 PMOS of 0.18 um

This is the first of three recorded attempts at the mismatch row at fast_hot, the row
mismatch_hot of signoff/pump.toml.

## The point

The stage-3 PMOS were drawn 60 um wide and 0.18 um long, against 60 um by 0.13 um as built. The
bias NMOS were 0.3 um long, as built.

At fast_hot the stage-3 PMOS carry the worst sample, as the split by device group in
doc/benches.md (What sets the mismatch) shows, and their two devices differed by 2.0 nm in mean
drawn length. The longer channel takes the same length spread on a larger length, so each half's
drive should depend less on it.

## How it was run

The trial layout was drawn, extracted and run with `signoff sim signoff/pump.toml phase_hot
--samples 40` from its own settled state, and with `signoff sim` on the restart and restart_long
benches at slow_cold.

## Figures

| row | as built, CI at 5ca5a18 | this point |
|---|---|---|
| mismatch_hot, 40 samples | 0.61 % to 15.03 %, 9 over 10 % | 0.37 % to 12.32 %, 4 over 10 % |
| restart_40us | 0.048 V | 0.039 V |
| restart_100us | 0.053 V | 0.045 V |

## Outcome

The row still fails, and 12.32 % is the best figure of the three attempts. The point also took
both restart rows down, so it was not kept.
