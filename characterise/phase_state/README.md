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

`python3 -m obelo.measure phase` refuses a run whose charge per cycle drifts by more than 0.5 %
across its window (`DRIFT_LIMIT`), so a phase run started away from its settled state fails
instead of reading a false mismatch. Run the phase deck once with the new line and check that it
passes.

This matters because the pump has two settled states at typical (doc/benches.md, Initial
voltages). We read the load bench's waveforms of the sign-off run of commit e12f55d with this
script and got VOUT at 1.3027 V and V4 at 1.5786 V, the lower state. The phase deck of the same
run started from that line rose to a VOUT of 1.340 V in its 8 cycles, and the measurement refused
it with a drift of -51.8 %. For that layout the load bench's state is therefore not one that the
phase deck holds.
