# Floorplan

The pump's capacitors take most of its area, so the floorplan starts from the capacitor array.
All pump capacitors share one common-centroid array of equal cmim units inside a dummy MIM ring
(doc/primitives.md), and the switches and their wells sit under it. This note gives the array's
measured footprint, the stage that is built on it, and what both mean for the 30,000 um2 core of
the three-stage pump and its bias stage.

## Measured footprint

Both figures come from the layouts that `make` builds and that `signoff run signoff/pump.toml`
passes in DRC, LVS and extraction.

| cell | what is measured | size | area | capacitance | per pF |
|---|---|---|---|---|---|
| `caparray_test` | the array cell, with ring, Metal3 buses and TopMetal1 lanes | 93.88 um x 90.15 um | 8,463 um2 | 7.996 pF | 1,058 um2 |
| `caparray_test` | the top cell with its substrate tap (signoff figure caparray_test.area_um2) | | 8,686 um2 | | |
| `pump_stage` | the stage (signoff figure pump_stage.area_um2) | 93.88 um x 90.15 um | 8,463 um2 | 7.996 pF | 1,058 um2 |

The capacitance is the model's at the typical corner, 499.8 fF for each 18.2 um unit, which
tests/test_array.py compares with a hand calculation and with an ngspice run of the kit's
cap_cmim charged by a ramp (499.77 fF for one unit and 3.998 pF for m = 8). The units and
the ring take 7,555 um2 for 5,300 um2 of MIM in the units, so the unit pitch and the ring cost 43 %
over bare MIM, and the buses and lanes a further 12 %. The stage has exactly the footprint of its array,
because both wells (42.1 um x 10.4 um together) lie under the array's lower left units.

## What it means for the core

`PYTHONPATH=. python3 characterise/floorplan/array_sizes.py` draws candidate arrays for the pump
with the same primitive and prints their footprint. Its first row is the array of `caparray_test`
and `pump_stage`, and its 8,463 um2 agrees with signoff's figure pump_stage.area_um2 for the same
array. Each pump capacitor is 4 pF, as in the
architecture's sizing start. The bias stage's two capacitors need two units each, because two
capacitors of one unit cannot both have their centroid at the centre.

| array | unit | grid | capacitance | area | per pF |
|---|---|---|---|---|---|
| `caparray_test` | 18.2 um (0.5 pF) | 4 x 4 | 7.996 pF | 8,463 um2 | 1,058 um2 |
| three stages | 18.2 um (0.5 pF) | 12 x 4 | 23.989 pF | 27,864 um2 | 1,162 um2 |
| three stages | 25.8 um (1 pF) | 6 x 4 | 24.062 pF | 25,030 um2 | 1,040 um2 |
| three stages and bias stage | 18.2 um (0.5 pF) | 13 x 4 | 25.988 pF | 32,329 um2 | 1,244 um2 |
| three stages and bias stage | 16.3 um (0.4 pF) | 16 x 4 | 25.673 pF | 33,523 um2 | 1,306 um2 |
| three stages and bias stage | 12.85 um (0.25 pF) | refused | | | |

Six capacitors cost more per pF than two. A row of 18.2 um units holds four TopMetal2 tracks, so
the grid grows tall and narrow, and each capacitor's TopMetal1 lane runs the full height beside
it. The 0.25 pF unit is refused because its rows would need six tracks where three fit.

The three stages alone fit the core at 4 pF, with 2,100 um2 to spare at 0.5 pF units and 5,000 um2
at 1 pF units. The bias stage does not fit beside them at 4 pF. With 0.5 pF units its two
capacitors of 1 pF each (2.5 times the paper's 0.4 pF) add a row and take the array to 32,329 um2.
The sizing study therefore has three ways out, to be weighed against start-up at slow_cold,
where capacitance matters most. It can lower the pump capacitance, for example to 3.6 pF, or
take larger units for the pump capacitors and smaller ones for the bias stage, which needs a
second unit size in the array. It can also route the top plates more densely than one lane for
each capacitor. Until then the core_area row stays pending.

## Switches and wells under the array

We searched the kit's KLayout rule decks and its Magic rules (ihp-sg13g2-drc.tech) for every
rule that names MIM, and read each one found. They are in sg13g2_maximal.drc, beol/6_11_mim.drc
and beol/7_3_metalslits.drc, and in the MIM section of the Magic rules.

| layers | under the array | rule |
|---|---|---|
| Activ, GatPoly, pSD, NWell, nBuLay, Cont | allowed | no rule relates MIM or its plates to a front-end layer |
| Metal1 to Metal3 | allowed | no rule relates them to MIM |
| Metal4 | allowed, taken by the array's bottom-plate tracks under every column | no rule relates it to MIM |
| Via4 | only 0.81 um or more from any MIM | MIM.i, in the Magic rules only |
| Metal5 | no, it is the bottom plate | MIM.c encloses each MIM by 0.6 um |
| TopMetal1 | no, it is the top plate, and other TopMetal1 keeps 0.6 um from MIM | MIM.e |
| metal slits | none needed on MIM | Slt.e1 |

`pump_stage` puts both wells, all four switches and their Metal1 to Metal3 wiring under the array,
and passes DRC. The array keeps Metal3 for its buses under the ring's bottom strip, so switch
wiring stays clear of that strip. The global density rules (Mn.k, at most 60 % of each metal, and TM1.d, at most
70 % of TopMetal1) hold over the whole chip and are checked only on finished tiles. Under the array
Metal5 covers most of the area, which the chip's top level must balance.

## Pumped-node parasitics of the stage

The extracted `pump_stage` (build/signoff/pump/netlists/pump_stage.spice from `make`) puts this
wiring capacitance on the pumped nodes, beside the pump capacitors themselves.

| node | wiring capacitance | of which to the other pumped node | to GND | to its own clock |
|---|---|---|---|---|
| U | 144.1 fF | 62.0 fF | 36.8 fF | 15.6 fF |
| D | 137.3 fF | 62.0 fF | 32.1 fF | 15.4 fF |

Most of the coupling between U and D is the array's own: `caparray_test` alone gives 53.8 fF
between its two top plates, from side-by-side TopMetal1 plates and the TopMetal2 tracks that cross
units of the other capacitor. U and D swing in antiphase, so this coupling loads each node about
twice its value. U carries 6.8 fF more than D. Its Metal3 trunk is longer and passes other
neighbours than D's, and we have not split the difference further.
The start-up study must carry these figures, at about 3.6 us of start-up at slow_cold for each
20 fF on a pumped node (design review finding 13).
