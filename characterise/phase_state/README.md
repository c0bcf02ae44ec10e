# Initial state of the phase bench

The phase bench starts `pump_fbb` from `.ic` voltages on its labelled nodes and measures only 6
cycles, so those voltages must be a settled state of the same pump. `initial.py` reads them from
the waveforms of a settled run from rest, by default the load bench's at typical from
`signoff run signoff/pump.toml`. It uses `read_raw` from `obelo.measure`.

The phase deck's clocks have no delay, so its time zero lies where CK starts to rise from its low
level and CKB starts to fall. The script takes the last sample of the run at which CK still lies
at its low level and the next sample lies above it. ngspice places a sample at each corner of a
pulse source, so that sample is the start of the edge. It prints a comment line that names the
raw file and the time taken, and the `.ic` line in the form of benches/phase.sch, to 0.1 mV.

    python3 characterise/phase_state/initial.py
    python3 characterise/phase_state/initial.py --raw build/signoff/pump/spec/load/typical/bench.raw

Both lines go into the deck together, so that the voltages stay with the run that made them. Any
run whose deck saves CK and the twelve nodes will serve, such as the phase deck run for more
cycles with the nodes saved.

| exit | when |
| --- | --- |
| 0 | the comment and the `.ic` line are printed |
| 2 | the file is missing or cannot be read, a node or CK is not in it, or CK starts to rise fewer than twice, so the run holds no whole cycle |

## Checking the state

`python3 -m obelo.measure phase` prints the drift of the charge per cycle across its window as
`drift_pct`, and the rows phase_drift and phase_drift_nominal of signoff/pump.toml fail a run that
drifts by more than 0.5 % (`DRIFT_LIMIT`), so a phase run started away from its settled state
fails instead of reading a false mismatch. Run the phase deck once with the new line and check its
drift.

The load bench from rest and the phase deck, both with the well bipolars, settle in the same state,
up to the load's current, at typical (doc/benches.md, Phase balance). The deck without the bipolars settled about 0.1 V
higher on V4, so a line read from that deck does not hold in this one.

## The state with the well bipolars

benches/phase.sch holds two lines, picked by its parameter `hot`: the typical one for the phase
bench and the fast_hot one for phase_hot. Each comes from runs of its own deck with
`pump_fbb_wells`, edited in a copy of the folder where `signoff sim signoff/pump.toml phase_hot
--corner fast_hot` had run it on the cells that the committed layout builds, with `hot` set as
needed. The typical line comes from 40 cycles at 600 steps, and the fast_hot line from 30 cycles at
1,200 steps, each started from the settled state of a trial layout that differed in the
stage-3 PMOS length and the wells' places. Those states came from the lines before them over 100 to 150 cycles at 200 or
300 steps, then 40 to 60 cycles at the deck's own steps. Each run saved every labelled node, as
here for a typical run:

    sed -e 's/cycles=12 steps={hot == 1 ? 1200 : 600}/cycles=40 steps=600/' \
        -e 's/^save v(ck) v(ckb) v(vout) v(vload) i(vpump) i(vsense)/& v(v1) v(v2) v(v4) v(u1) v(d1) v(u2) v(d2) v(u3) v(d3) v(u4) v(d4)/' \
        run.sp > long.sp
    ngspice -b long.sp
    python3 characterise/phase_state/initial.py --raw bench.raw

At typical VOUT settled at 1.3047 V with V4 at 1.5835 V, and at fast_hot at 1.0835 V with V4 at
1.3078 V. In both the pump delivered 1.002 uA. The 40 samples drifted at most 0.173 % and 0.204 %
from these lines in `signoff sim` on the same cells.
