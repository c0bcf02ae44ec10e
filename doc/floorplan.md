# Floorplan

The pump's capacitors take most of its area, so the floorplan starts from the capacitor array.
Each stage has its own two columns of 1 pF units, U above and D below, and its switches sit in
their wells between the two halves, right under the stage's own units. Each top plate drops to its
switches where they lie, so no pumped node runs across the array. This is the second floorplan of
the pumps. The first put all capacitors in one common-centroid array and joined them to a row of
wells on Metal3 trunks up to 200 um long, which loaded every pumped node with 74 fF to 83 fF that
costs swing (below).

![Floorplan of pump_fbb](pump_fbb_floorplan.png)

The picture shows `pump_fbb` as `make` builds it, drawn from build/gds/pump_fbb.gds by
`PYTHONPATH=. python3 characterise/floorplan/render.py build/gds/pump_fbb.gds doc/pump_fbb_floorplan.png`.
It shows MIM, TopMetal1, nBuLay, NWell, Activ, Metal2 and Metal3 only.

## The pumps

`obelo.pump.build` draws both pumps and `pump_stage` from their netlists. The grid has four rows
of 25.8 um units. Rows 1 and 2 hold the D capacitors, whose Metal5 bottom plates carry CKB, and
rows 3 and 4 the U capacitors on CK. Between rows 2 and 3 runs a band of 11.6 um: a dummy MIM strip
2.4 um wide on the ring's plates, with a 4.6 um gap on each side that holds the drops.

| part | where |
|---|---|
| stage k's capacitors | columns 2k - 1 and 2k, four units of C(k)U in rows 3 and 4 and four of C(k)D in rows 1 and 2 |
| bias capacitors | `pump_fbb`, column 7, C4U in row 3 and C4D in row 2 |
| dummy units | the rest of columns 7 and 8, which lie over the load switch |
| wells | along the band, each stage's under its own columns, each well placed so that its pair's drain tracks lie on the strip's centre line |
| drops | TopMetal2 from each capacitor's row tracks down to a pad in the gap beside the strip, a stack to Metal3 and a Metal3 wire of about 4 um onto each of the node's two pairs |
| bottom plates | one Metal5 plate under each half of the stage columns, a Metal4 track under each column, CKB down to a Metal3 bus under the ring's bottom strip and CK up to one over its top strip |
| steady trunks | Metal3 under the wells, from the top V4, VOUT, V2, V1, VIN and GND, under one Metal4 plate on ground tied to the ground trunk |
| load switch | `pump_fbb` only, its block turned on its side under columns 7 and 8, VOUT and GND joined to their trunks on Metal4 over its port strips, VLOAD labelled on its strip |
| bias stage's drops | in column 7, then on Metal4 under the middle strip to the bias pair in the stage-2 NMOS well and to the bias PMOS at the end of stage 3's wells |
| dummy ring | the ring and the middle strip, tied to the ground trunk on Metal2 up the array's left edge |

The U and D of a stage are each other's mirror image wherever the layout allows. Each pumped node
has the same four units, the same TopMetal2 tracks and the same drop, only on the other side of
the strip. The cross-coupled pair itself is not symmetric: its lower drain track runs beside the
source bar and the gate bar of the upper device's drain. We therefore draw the NMOS pairs with U on
the upper track and the PMOS pairs with D there, so that each node has one pair of each kind.

The twin has the same grid, with columns 7 and 8 all dummy units, and its wells start where the FBB
pump's do. Each stage's wells begin at a fixed offset from the stage's first column, fitted to the
FBB pump's stage 2 well, which also holds the bias NMOS, and its stage 3 group, which ends with the
bias PMOS. tests/test_pump.py checks that every gate of the twin lies on a gate of the FBB pump,
that both draw the same MIM, that every pumped node of stages 1 to 3 keeps within its own columns
and 5 um, and that U and D of each stage carry the same area of Metal4, Metal5, TopMetal1 and
TopMetal2 within 2 %.

`pump_stage` is the same tile alone: one stage's two columns with its two wells, drawn by the same
code, with the NMOS well's n-ring on its own net ISO.

## Steady trunks and shield

The steady trunks run under the wells, where no pumped node's metal passes. Every source, body and
ring drops to its trunk on Metal2. A Metal4 plate on ground covers all trunks up to the last well,
tied to the ground trunk by Via3 along its length, and keeps CKB's Metal5 plate above from kicking
the steady nets. In the first floorplan such kicks gave 8.3 % of half-phase mismatch before a shield
went in (doc/benches.md). The middle strip's Metal5 lies on ground over the wells' drain tracks.

## Rooms for the MOS capacitors

The next step puts a MOS capacitor of 1,600 um2 of gate under each pumped node's units. Each node
of stages 1 to 3 has a room for it of the size that the capacitor primitive draws for 16 fingers
of 10 um by 10 um with its well and rings, 49.74 um by 52.52 um (doc/primitives.md). The room lies
under the node's own four units, centred on the stage's columns, 3.2 um above the wells for U and
just below the trunks for D. `obelo.pump.build` returns the rooms, and
tests/test_pump.py checks on both pumps that no Activ, GatPoly, NWell, nBuLay, pSD, Cont, Metal1 or
Metal2 lies in a room, and that the node's top plates cover at least 80 % of it.

## Load that costs swing

`python3 characterise/floorplan/node_capacitance.py NETLIST --cell CELL` sums the extracted wiring
capacitance on each pumped node. Capacitance to the node's own clock adds to the pump capacitor,
and capacitance to a pumped node of the same phase moves with it, so neither costs swing. The load
is the rest: the capacitance to ground, to the steady nets, to the other clock and to the antiphase
pumped nodes. Its target is at most 20 fF on each pumped node of stages 1 to 3, with U and D of a
stage within 2 fF.

The first floorplan's figures come from the netlist that the CI run at commit e12f55d extracted,
and the second's from the netlist that the CI run at commit ebef057 extracted.

| node | first: GND | steady | other clock | antiphase | load | second: GND | steady | other clock | antiphase | load |
|---|---|---|---|---|---|---|---|---|---|---|
| U1 | 34.2 fF | 19.9 fF | 3.4 fF | 16.7 fF | 74.1 fF | 24.0 fF | 17.5 fF | 0.0 fF | 7.9 fF | 49.4 fF |
| D1 | 40.4 fF | 19.1 fF | 2.8 fF | 20.6 fF | 82.9 fF | 24.0 fF | 17.7 fF | 0.1 fF | 7.9 fF | 49.8 fF |
| U2 | 16.0 fF | 23.1 fF | 2.6 fF | 14.2 fF | 55.8 fF | 15.7 fF | 22.0 fF | 0.0 fF | 7.9 fF | 45.7 fF |
| D2 | 23.6 fF | 21.8 fF | 2.3 fF | 14.6 fF | 62.3 fF | 15.7 fF | 22.2 fF | 0.1 fF | 8.0 fF | 46.0 fF |
| U3 | 27.8 fF | 23.3 fF | 2.5 fF | 14.9 fF | 68.4 fF | 17.2 fF | 22.0 fF | 0.0 fF | 8.2 fF | 47.4 fF |
| D3 | 36.9 fF | 21.7 fF | 2.1 fF | 14.3 fF | 75.0 fF | 17.3 fF | 22.3 fF | 0.1 fF | 8.2 fF | 47.9 fF |

The second floorplan brings the load down by 23 fF to 33 fF, and U and D of each stage now lie
within 0.5 fF of each other, against 6.5 fF to 8.8 fF before. `make checks` runs the script on both
pumps with `--max-difference 2`, so a change that unbalances a stage fails CI. The twin's nodes
carry 45.7 fF to 49.8 fF in the same run. The 20 fF target is not met, and signoff/pending lists it.

### Where the rest comes from

Two parts of the load do not depend on the floorplan.

| part | each node | source |
|---|---|---|
| the switch pairs' own wiring | about 30 fF: 21.8 fF to the sources and bodies, 7.5 fF to the other drain | the extracted `xpair_test`, which holds one NMOS and one PMOS pair alone: on U, 5.5 fF to SN, 8.9 fF to SP, 3.3 fF to BN and 4.1 fF to BP, 3.5 fF to DN and 3.9 fF to DP |
| the MIM units' top plates to the substrate | 14.4 fF, 3.6 fF for each of the four units | Magic's extraction, below |

Magic, as signoff runs it on this kit, gives each MIM unit's top plate 3.6 fF to the substrate,
although the plate lies wholly over its own Metal5 bottom plate, which shields it.
`PYTHONPATH=. python3 characterise/floorplan/lone_unit.py` extracts one 25.8 um unit alone with
the commands of signoff's extraction. It prints 3.606 fF from the top plate to the substrate, and
the hand figure of the TopMetal1 plate's 635.0 um2 times the 5.649 aF/um2 that the kit's Magic
technology file gives metal6 over the substrate, 3.587 fF. The extraction therefore takes the top
plate's whole area term to the substrate and none of it to Metal5. That term is in every
extracted bench that signoff runs, and we cannot remove it without editing the sign-off's
extraction, so the load and the start-up figures carry it. tests/test_lone_unit.py runs the script.

Without that term the pumped nodes of stages 1 to 3 carry 31 fF to 35 fF, nearly all of it the
pairs' own wiring. So the 20 fF target cannot be met by the floorplan at the present switch widths.
The pairs' share scales with the switch width, which the sizing study chooses.

| attempt | load, stages 1 to 3 | U and D apart | run |
|---|---|---|---|
| first floorplan, common-centroid array and long trunks | 55.8 fF to 82.9 fF | up to 8.8 fF | CI at e12f55d |
| second floorplan, each stage under its own units | 46.3 fF to 50.4 fF | up to 0.6 fF | `signoff extract` on an uncommitted copy of this floorplan with a Metal5 plate for each unit |
| second floorplan with one Metal5 plate for each half | 45.7 fF to 49.8 fF | up to 0.5 fF | CI at ebef057 |
| the last, without the MIM top plates' substrate term | 31.3 fF to 35.4 fF | up to 0.5 fF | the row above, less 14.4 fF of GND |

One Metal5 plate for each half was meant to shield the top plates' edges between units from the
substrate. It added 2.6 fF to 3.2 fF to each node's own clock and took only 0.4 fF to 0.6 fF off its
ground, which shows that the substrate term lies under the plates and not at their edges.

### Effect on start-up

In the CI run at ebef057 the start-up bench on the extracted `pump_fbb` reaches 0.8 V at slow_cold
in 55.9 us, against 61.9 us in the first floorplan and the limit of 50 us. A copy of that run's
deck, with each pumped node's capacitance to ground reduced by 3.6 fF for each of its units
(14.4 fF on stages 1 to 3 and 3.6 fF on the bias stage) and run with `ngspice -b run.sp`, starts in
52.8 us. The design review's probe put 30 % of the first floorplan's load, about 22 fF, at
49.3 us. The rest of the way to 50 us is for the MOS capacitors of the next step.

## Measured footprint

These figures come from the CI run at commit ebef057, whose `signoff run signoff/pump.toml`
passes DRC, LVS and extraction on every cell.

| cell | size | area (signoff figure CELL.area_um2) | core limit |
|---|---|---|---|
| `pump_fbb` | 228.70 um x 129.90 um | 29,708 um2 | at most 30,000 um2 |
| `pump_twin` | 228.70 um x 129.90 um | 29,708 um2 | |
| `pump_stage` | 63.10 um x 129.90 um | 8,197 um2 | |
| `caparray_test` | | 8,686 um2 | |

`pump_fbb` meets the core_area row with 292 um2 to spare, where the first floorplan had 2,476 um2.
The grid grew by one column, which the load switch needs on its side, and by the band between the
halves, and lost the TopMetal1 lanes that ran beside the first array. The switch block is drawn in
rows of at most 120 um, 126.97 um by 54.82 um, so that it fits under two columns on its side.

## Choice of unit

`PYTHONPATH=. python3 characterise/floorplan/array_sizes.py` draws candidate arrays with the
array primitive of the first floorplan and prints their footprint. With bottom plates sharing a
bus for each clock, it gives the following.

| array | unit | grid | capacitance | area | per pF |
|---|---|---|---|---|---|
| `caparray_test` | 18.2 um (0.5 pF) | 4 x 4 | 7.996 pF | 8,463 um2 | 1,058 um2 |
| three stages | 18.2 um (0.5 pF) | 12 x 4 | 23.989 pF | 27,415 um2 | 1,143 um2 |
| three stages | 25.8 um (1 pF) | 6 x 4 | 24.062 pF | 24,455 um2 | 1,016 um2 |
| three stages and bias, bias capacitors of 2 units | 18.2 um (0.5 pF) | 13 x 4 | 25.988 pF | 31,566 um2 | 1,215 um2 |
| three stages and bias, bias capacitors of 1 unit | 18.2 um (0.5 pF) | 13 x 4 | 24.989 pF | 31,566 um2 | 1,263 um2 |
| three stages and bias, bias capacitors of 1 unit | 16.3 um (0.4 pF) | 16 x 4 | 24.871 pF | 32,810 um2 | 1,319 um2 |
| three stages and bias, bias capacitors of 1 unit | 12.85 um (0.25 pF) | refused | | | |
| three stages and bias, bias capacitors of 1 unit | 25.8 um (1 pF) | 7 x 4 | 26.067 pF | 29,788 um2 | 1,143 um2 |
| three stages and bias, bias capacitors of 1 unit | 25.8 um (1 pF) | 6 x 5 | 26.067 pF | 30,582 um2 | 1,173 um2 |
| three stages and bias, bias capacitors of 1 unit | 25.8 um (1 pF) | 9 x 3 | 26.067 pF | 30,754 um2 | 1,180 um2 |

Of the units tried, only the 1 pF unit keeps 4 pF pump capacitors and the bias stage under
30,000 um2. Four such units per pumped node are also what a 2 by 2 block under which the MOS
capacitor's room fits needs. The price is the bias stage's size. One unit is the least a capacitor
can have, so each bias capacitor is 1 pF, a quarter of a pump capacitor, where the paper's was
0.4 pF against 12.3 pF. The bias stage's switches are scaled with it to a quarter of the core's
(8 um NMOS and 16 um PMOS against 30 um and 60 um).

## Switches and wells under the array

We searched the kit's KLayout rule decks and its Magic rules (ihp-sg13g2-drc.tech) for every
rule that names MIM, and read each one found. They are in sg13g2_maximal.drc, beol/6_11_mim.drc
and beol/7_3_metalslits.drc, and in the MIM section of the Magic rules.

| layers | under the array | rule |
|---|---|---|
| Activ, GatPoly, pSD, NWell, nBuLay, Cont | allowed | no rule relates MIM or its plates to a front-end layer |
| Metal1 to Metal3 | allowed | no rule relates them to MIM |
| Metal4 | allowed, taken by the bottom-plate tracks, the shield and the bias stage's drops | no rule relates it to MIM |
| Via4 | only 0.81 um or more from any MIM | MIM.i, in the Magic rules only |
| Metal5 | no, it is the bottom plate | MIM.c encloses each MIM by 0.6 um |
| TopMetal1 | no, it is the top plate, and other TopMetal1 keeps 0.6 um from MIM | MIM.e |
| metal slits | none needed on MIM, and the KLayout deck asks for none elsewhere | Slt.e1 |

The drops' TopMetal1 pads keep 1.65 um from the units' and the strip's TopMetal1 (TM1.b asks
1.64 um) and 1.35 um from their MIM, and their Via4 keep at least 1.4 um from MIM. The global density rules
(Mn.k, at most 60 % of each metal, and TM1.d, at most 70 % of TopMetal1) hold over the whole chip
and are checked only on finished tiles. Under the array Metal5 covers most of the area, which the
chip's top level must balance.

Signoff's DRC on this kit runs the KLayout deck, which has no MIM.i. tests/test_pump.py measures
Via4 against MIM on both pumps as their layout scripts draw them. Magic's full rules
(characterise/moscap/magic_drc.tcl), run once on the second floorplan's `pump_fbb`, report MIM.i,
MIM.c + MIM.d + M5.b and MIM.e as they did on the arrays of doc/primitives.md, and until the middle
strip was kept 0.6 um from the ring's side strips also 8 places where MIM was not rectangular. We
keep those findings open there.
