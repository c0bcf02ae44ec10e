# Capacitor array footprint

`array_sizes.py` draws candidate capacitor arrays for the pump with obelo's array primitive and
prints the grid, the capacitance at the typical corner, the area of the array cell with its ring,
buses and lanes, the area per pF, the area inside the ring and the MIM area of the units. A
candidate that the primitive refuses is printed with the reason.

    PYTHONPATH=. python3 characterise/floorplan/array_sizes.py

The results and what they mean for the pump's core are in doc/floorplan.md.
