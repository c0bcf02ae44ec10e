# Stage-3 PMOS of 90 um

This is the third of three recorded attempts at the mismatch row at fast_hot, the row
mismatch_hot of signoff/pump.toml.

## The point

The stage-3 PMOS were 90 um wide and 0.13 um long, against 60 um by 0.13 um as built. The two
longer points lowered the mismatch, but their channel length cost drive in the restart rows. A
wider device averages its mismatch over more area with the same length.

## How it was run

The device lines of the stage-3 PMOS were edited in the extracted `pump_fbb`, keeping the
extracted wiring, and the 40 seeds of phase_hot ran on the edited cells from their own settled
state, as in the second attempt. The mismatch draws are new draws, as on a new layout. The
restart deck at slow_cold ran on the cells of commit c99a2f1 with the same edit.

## Figures

| row | as built, CI at 5ca5a18 | this point |
|---|---|---|
| mismatch_hot, 40 samples | up to 15.03 %, 9 over 10 % | up to 16.13 %, 10 over 10 % |
| restart_40us | 0.048 V | 0.049 V, edited cells of c99a2f1 |

## Outcome

The row fails further than as built, so the width does not carry the mismatch at fast_hot. The
point was not drawn.
