# Floorplan

The pump's capacitors take most of its area, so the floorplan starts from the capacitor array.
All pump capacitors, the bias stage's included, share one common-centroid array of equal cmim
units inside a dummy MIM ring (doc/primitives.md). The switches sit in their wells in one row
under the array, and Metal3 trunks join them to each other and to the capacitors.

![Floorplan of pump_fbb](pump_fbb_floorplan.png)

The picture shows `pump_fbb` as `make` builds it, drawn from build/gds/pump_fbb.gds by
`PYTHONPATH=. python3 characterise/floorplan/render.py build/gds/pump_fbb.gds doc/pump_fbb_floorplan.png`.
It shows MIM, TopMetal1, nBuLay, NWell, Activ, Metal2 and Metal3 only.

## The pumps

Both pumps use the same 4 x 7 grid of 1 pF units, 25.8 um square. Each pump capacitor has four
units (4.01 pF at the typical corner) and each bias capacitor one (1.00 pF). The CKB capacitors
take the outer rows and the CK capacitors the inner rows, each band in mirrored pairs of cells, so
that every pump capacitor has its centroid at the centre. The two bias capacitors have one unit
each, so each takes one cell of a mirrored pair in its band and leaves the other cell a dummy. The
twin has no bias stage, and its two bias cells are dummies too. Its other units are the same
capacitors in the same cells.

| part | where |
|---|---|
| pump capacitors | U(k) in rows 2 and 3, D(k) in rows 1 and 4, four units each |
| bias capacitors | C4U at the right end of row 2, C4D at the right end of row 1 |
| top plates | TopMetal2 tracks along each row, out to one TopMetal1 lane for each capacitor right of the ring, the CK lanes first |
| bottom plates | Metal4 tracks under each column, down to one Metal3 bus for CK and one for CKB under the ring's bottom strip |
| wells | one row under rows 1 and 2, from the left: stage-1 NMOS, stage-1 PMOS, stage-2 PMOS, stage-3 NMOS, stage-3 PMOS, stage-2 NMOS, bias PMOS |
| U(k) trunks | Metal3, above the row, each from its drain tracks to its lane |
| D(k) and node trunks | Metal3, below the row in a fixed order (D1 to D4, VIN, V1, V2, VOUT, V4, VLOAD), ground lowest over the array's dummy corner and on under the whole bottom row |
| load switch | `pump_fbb` only, above the U trunks under the CK rows, its ports dropping on Metal3 to their trunks right of the last well |
| shield | Metal4 on ground over the ground trunk and the trunks of VIN, V1, V2, VOUT and V4, between the array's Metal4 tracks, with Via3 to the ground trunk |
| drops | Metal2, from each drain track, source bar and body ring straight up or down to its trunk |

The stage-2 NMOS well comes late in the row because the FBB pump's bias pair shares it (both
have their bodies on VOUT) and widens it. Every well before it then sits at the same place in
both pumps, and tests/test_pump.py checks that every gate of the twin lies on a gate of the FBB
pump and that both draw the same MIM. Each trunk keeps its height in both pumps. The pumps differ
only in the body wiring, the bias stage, and the two lanes and trunks of the bias stage's nodes.

Each isolated well's n-ring is tied to its body net by the body's drop, which takes a Via1 on both
rings. The stage-1 PMOS n-well of the FBB pump is on ground, like its guard ring.

## Load switch

`pump_fbb` holds the load switch (doc/load_switch.md) as an instance of its block, which
`obelo.pump.build` places 2 um above the topmost U trunk, inside the area that the wells leave free
under the array. There it lies under the two inner rows of capacitors, whose bottom plates carry
CK. Its VOUT, VLOAD and GND leave the block on Metal3 and drop to their trunks 4 um right of the
last well, past the end of the wells' Metal1 and Metal2. VLOAD has a trunk of its own below the
row, beside VOUT, which the Metal4 shield covers with the other steady trunks, and it is labelled
there. The core area is unchanged at 27,524 um2.

The switch's nodes couple more to CK than to CKB. In the extracted `pump_fbb` that
`signoff sim signoff/pump.toml restart --corner slow_cold` used at commit 15087b5, the sums of the
capacitors between each node and the clocks are these.

| node | to CK | to CKB | to ground |
|---|---|---|---|
| NM | 12.1 fF | 1.5 fF | 25.1 fF |
| PG | 7.5 fF | 8.8 fF | 33.0 fF |
| NN | 6.6 fF | 4.3 fF | 29.3 fF |
| X | 8.2 fF | 1.2 fF | 16.8 fF |
| GATE | 8.2 fF | 1.1 fF | 9.8 fF |
| T | 6.7 fF | 1.1 fF | 6.8 fF |
| ST | 10.1 fF | 1.4 fF | 10.4 fF |

Each CK edge kicks these nodes by tens of millivolts and the next edge, 50 ns later, kicks them
back, far faster than the detector's nanoampere branches respond. The restart probe with every one of these capacitors moved
to ground behaved as the drawn switch did (doc/load_switch.md), so the coupling does not explain
the restart rows. A Metal4 shield over the block, between the array's tracks, is left for the
second floorplan.

## Shield over the steady trunks

The trunks below the row run under the bottom row of capacitors, whose Metal5 plates all carry
CKB. For the D trunks that coupling is in phase and helps. For the steady nets it is not. Each CKB
edge kicked V1, V2 and V4, and the pump delivered 8.3 % more charge into VOUT in the CK half than
in the CKB half, against 0.02 % for the schematic (doc/benches.md). A Metal4 plate on ground now
lies over the ground trunk and the five steady trunks, in the spaces between the array's Metal4
tracks, and Via3 ties each piece to the ground trunk, which runs under the whole bottom row for
that. The plates keep 0.6 um from the tracks, as M4.f asks of metal wider than 5 um, and pieces
narrower than 1 um are left out.

| coupling in the extracted `pump_fbb` | without the shield | with it |
|---|---|---|
| CKB to VIN, V1, V2, VOUT, V4 | 3.7, 6.7, 6.4, 5.1, 6.6 fF | 2.4, 3.0, 3.1, 3.0, 2.9 fF |
| CK to the same | 0.5, 1.3, 1.3, 1.1, 2.3 fF | 0.4, 1.1, 0.9, 1.0, 1.1 fF |
| half-phase mismatch at typical, nominal pump | 8.3 % | 3.75 % (400 steps a cycle) |

The shield adds 168 fF of capacitance from the steady nets to ground, which carries no charge over
a cycle. The pumped nodes gain under 2 fF each.

## Measured footprint

These figures come from `make` on this tree, whose `signoff run signoff/pump.toml` passes DRC, LVS
and extraction on every cell.

| cell | size | area (signoff figure CELL.area_um2) | capacitance in the array | core limit |
|---|---|---|---|---|
| `pump_fbb` | 228.32 um x 120.55 um | 27,524 um2 | 26.07 pF | at most 30,000 um2 |
| `pump_twin` | 221.24 um x 120.55 um | 26,670 um2 | 24.06 pF | |
| `pump_stage` | 69.08 um x 120.55 um | 8,328 um2 | 8.02 pF | |
| `caparray_test` | | 8,686 um2 | 7.996 pF | |

`pump_fbb` meets the core_area row with 2,476 um2 to spare. The whole cell is its array, because
the wells, trunks and lane stacks all lie inside the array's outline. The twin is narrower by the
two lanes of the bias capacitors.

## Choice of unit

`PYTHONPATH=. python3 characterise/floorplan/array_sizes.py` draws candidate arrays with the
same primitive and prints their footprint. With bottom plates sharing a bus for each clock, it
gives the following.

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

Every TopMetal1 lane runs the full height of the grid beside the array, so a tall grid pays for
its lanes. The study's grids are at most four units wide, because a row of 18.2 um units holds four
TopMetal2 tracks. A row of 25.8 um units holds six, which lets the pumps take the 4 x 7 grid of
the same 28 cells at 27,524 um2 against 29,788 um2 for 7 x 4. Of the units tried, only the 1 pF unit keeps 4 pF pump
capacitors and the bias stage under 30,000 um2.

The price is the bias stage's size. One unit is the least a capacitor can have, so each bias
capacitor is 1 pF, a quarter of a pump capacitor, where the paper's was 0.4 pF against 12.3 pF.
The bias stage's switches are scaled with it to a quarter of the core's (8 um NMOS and 16 um PMOS
against 30 um and 60 um). The forward-bias study may want a weaker bias stage, and it can narrow
the switches without touching the array.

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

The array keeps Metal3 for its buses under the ring's bottom strip, so the trunks stay above it.
The global density rules (Mn.k, at most 60 % of each metal, and TM1.d, at most 70 % of TopMetal1)
hold over the whole chip and are checked only on finished tiles. Under the array Metal5 covers most
of the area, which the chip's top level must balance.

Signoff's DRC on this kit runs the KLayout deck, which has no MIM.i. The first `pump_stage`
stacked the dummy ring down to Metal1 in the ring's corner with Via4 under 0.81 um from the ring's
MIM strips, and DRC passed it. The array now brings the dummy net down to Metal2 itself, with its
Via4 at 0.81 um from the strips. tests/test_array.py measures the distance on a drawn array, and
tests/test_pump.py on both pumps as their layout scripts draw them. The same measurement, run once
on a copy of `pump_fbb` with the old corner stack drawn in, found 16 edge pairs under 0.81 um.

## Pumped-node parasitics

`python3 characterise/floorplan/node_capacitance.py build/signoff/pump/netlists/pump_fbb.spice --cell pump_fbb`
sums the extracted wiring capacitance on each pumped node, split by how the net at the other end
swings. U nodes swing with CK and D nodes with CKB. A capacitor to a node of the same phase
carries no charge over a cycle, one to a steady node or to ground carries the swing, and one to
the other phase carries twice the swing. The load column counts them so, as the steady and ground
capacitance plus twice the antiphase capacitance. The table comes from the netlist that the CI
run at commit 2e5dc77 extracted, with the load switch in the cell.

| node | in phase | antiphase | GND | steady | total | load |
|---|---|---|---|---|---|---|
| U1 | 83.2 fF | 20.0 fF | 34.2 fF | 19.9 fF | 157.3 fF | 94.1 fF |
| D1 | 82.2 fF | 23.4 fF | 40.4 fF | 19.1 fF | 165.1 fF | 106.2 fF |
| U2 | 100.0 fF | 16.8 fF | 16.0 fF | 23.1 fF | 155.8 fF | 72.6 fF |
| D2 | 101.5 fF | 16.9 fF | 23.6 fF | 21.8 fF | 163.8 fF | 79.3 fF |
| U3 | 86.3 fF | 17.3 fF | 27.8 fF | 23.3 fF | 154.7 fF | 85.8 fF |
| D3 | 84.1 fF | 16.4 fF | 36.9 fF | 21.7 fF | 159.2 fF | 91.4 fF |
| U4 | 26.1 fF | 10.4 fF | 10.7 fF | 7.7 fF | 54.7 fF | 39.1 fF |
| D4 | 21.4 fF | 6.6 fF | 15.0 fF | 7.7 fF | 50.6 fF | 35.9 fF |

The twin's six nodes carry 77 fF to 110 fF of load in the same run.

The bands halve this load. The first layout of the pumps (commit d638738) mixed U and D units in
every row, as the common-centroid assignment gives without bands. Its TopMetal2 tracks then ran
over units of the other phase and beside tracks of the other phase, and the same script gave 36 fF
to 65 fF of antiphase capacitance and 126 fF to 181 fF of load on the six pump nodes. With the
bands, no row holds both phases, and the two phases meet only across two row gaps and between
the lanes of U4 and D1.

The start-up bench now carries these figures. On the extracted `pump_fbb` with the well bipolars
and the load switch it reaches 0.8 V at slow_cold in 61.9 us, against a schematic-level 42.5 us
and the limit of 50 us (doc/benches.md). Design review finding 13 puts about 3.6 us of start-up at
slow_cold on each 20 fF on every pumped node, so 73 fF to 106 fF of load accounts for 13 us to
19 us of that. The
rest of the load is mostly the Metal3 trunks, which run from the wells at the left to the lanes at
the right, up to 200 um long.
