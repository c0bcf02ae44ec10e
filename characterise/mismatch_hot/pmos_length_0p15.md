# Stage-3 PMOS of 0.15 um

This is the second of three recorded attempts at the mismatch row at fast_hot, the row
mismatch_hot of signoff/pump.toml.

## The point

The stage-3 PMOS were 60 um wide and 0.15 um long, against 60 um by 0.13 um as built. The point
lies between the built length and the 0.18 um of the first attempt, which helped the mismatch
but cost the restart rows.

## How it was run

The device lines of the stage-3 PMOS were edited in the extracted `pump_fbb`, keeping the
extracted wiring. The 40 seeds of phase_hot ran on the edited cells from their own settled state.
The mismatch draws of the edited devices follow the kit's formulas for the new size, so they are
new draws, as on a new layout. The restart deck at slow_cold ran on the cells of commit c99a2f1
with the same edit.

## Figures

| row | as built, CI at 5ca5a18 | this point |
|---|---|---|
| mismatch_hot, 40 samples | up to 15.03 %, 9 over 10 % | up to 13.34 %, 6 over 10 % |
| restart_40us | 0.048 V | 0.045 V, edited cells of c99a2f1 |

On the cells of c99a2f1 the restart deck read 0.048 V with the bias NMOS edited alone.

## Outcome

The row still fails, and the point was not drawn.
