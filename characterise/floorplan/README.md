# Floorplan studies

Three scripts serve doc/floorplan.md. Each runs from the project's root.

| script | what it does |
|---|---|
| `array_sizes.py` | draws candidate capacitor arrays for the pump with obelo's array primitive and prints the grid, the capacitance at the typical corner, the area of the array cell with its ring, buses and lanes, the area per pF, the area inside the ring and the MIM area of the units |
| `node_capacitance.py` | sums the wiring capacitance on each pumped node of an extracted pump, split by how the net at the other end swings, and judges the load that costs swing on stages 1 to 3 against `--max-load` and the difference between the U and D loads of a stage against `--max-difference` |
| `render.py` | draws a built layout to PNG with only the layers that tell its floorplan |

    PYTHONPATH=. python3 characterise/floorplan/array_sizes.py
    python3 characterise/floorplan/node_capacitance.py build/signoff/pump/netlists/pump_fbb.spice --cell pump_fbb --max-load 20 --max-difference 2
    PYTHONPATH=. python3 characterise/floorplan/render.py build/gds/pump_fbb.gds doc/pump_fbb_floorplan.png

`array_sizes.py` prints a candidate that the primitive refuses with the reason. The extracted
netlist that `node_capacitance.py` reads is written by `make`, through `signoff run`. The picture
doc/pump_fbb_floorplan.png is made by `render.py`.

`node_capacitance.py` counts a capacitor to the node's own clock or to a pumped node of the same
phase as costing no swing, since the first adds to the pump capacitor and the second moves with
the node. The load is the capacitance to ground, to the steady nets, to the other clock and to the
antiphase pumped nodes. With either limit the script prints a line for each node or stage that
misses it and exits with 1, or with 0 when every limit holds. Stage 4 is the bias stage and is
reported but not judged, as are any stages above it. A stage of 1 to 3 with only its U or only
its D node fails the difference. A netlist or limit that cannot be read exits with 2.
