# Floorplan studies

Three scripts serve doc/floorplan.md. Each runs from the project's root.

| script | what it does |
|---|---|
| `array_sizes.py` | draws candidate capacitor arrays for the pump with obelo's array primitive and prints the grid, the capacitance at the typical corner, the area of the array cell with its ring, buses and lanes, the area per pF, the area inside the ring and the MIM area of the units |
| `node_capacitance.py` | sums the wiring capacitance on each pumped node of an extracted pump, split by how the net at the other end swings |
| `render.py` | draws a built layout to PNG with only the layers that tell its floorplan |

    PYTHONPATH=. python3 characterise/floorplan/array_sizes.py
    python3 characterise/floorplan/node_capacitance.py build/signoff/pump/netlists/pump_fbb.spice --cell pump_fbb
    PYTHONPATH=. python3 characterise/floorplan/render.py build/gds/pump_fbb.gds doc/pump_fbb_floorplan.png

`array_sizes.py` prints a candidate that the primitive refuses with the reason. The extracted
netlist that `node_capacitance.py` reads is written by `make`, through `signoff run`. The picture
doc/pump_fbb_floorplan.png is made by `render.py`.
