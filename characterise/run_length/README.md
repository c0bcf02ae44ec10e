# Run length of the load bench

`cut_load.py` reads the load bench's waveforms from a `signoff run` and measures its mean VLOAD and
efficiency over the last 50 cycles of the run cut off at earlier times: after 500 cycles, at
counts of cycles after the switch releases, and where the load deck's own stop would fall. It
uses the measurement's own functions from `obelo.measure`.

    python3 characterise/run_length/cut_load.py --run build/signoff/pump/spec/load

doc/benches.md (Run lengths and steps) gives its table for the 1,100-cycle runs of commit e2c3ee6,
from which the load deck's stop was chosen.
