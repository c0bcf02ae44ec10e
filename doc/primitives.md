# Primitives

Each primitive draws one cell with `klayout.db` and returns it with its terminals, each a metal
box with a net name and a role (drain, source, gate, body, ring, guard, top, bottom or dummy). A
device's body is a terminal like its drain, so a layout script can group devices by body net and
draw one well for each.

## Device

`obelo.device.device` places one sg13_lv_nmos or sg13_lv_pmos through the kit's SG13_dev PCell
and draws the rest around it.

| terminal | metal | where |
|---|---|---|
| gate | Metal1 | a bar above the fingers, on a poly bar with one contact over every finger |
| source | Metal1 | a bar below the fingers, joining the source strips |
| drain | Metal2 | a bar across the middle, on a Via1 pad on every drain strip |
| body | Metal1 | a contacted tap column at each end, p+ for NMOS and n+ in the NWell for PMOS |

The PCell takes w as the total width and ng as the number of fingers. The straps centre their
pads on each finger, so a finger must be an even number of 5 nm grid steps wide. Before drawing, the
primitive refuses any parameter that the PCell would draw broken or that the model would not
hold, and names the parameter and the limit.

| parameter | limit | from |
|---|---|---|
| l | 0.13 um to 10 um, on the 5 nm grid | nmos_minL, nmos_maxL (pmos alike) |
| finger width w/ng | 0.15 um to 10 um, a multiple of 10 nm | nmos_minW, nmos_maxW, and the PCell draws no contacts on a finger under 0.3 um otherwise |
| finger width | at least 0.3 um | room for the drain strap's Via1 pad, our own limit |
| ng | 1 to 100 | nmos_maxNG |

## Isolated well

`obelo.wells.isolated_well` places NMOS devices with the same body net in a row, inside one
p-well isolated by nBuLay. From the inside out it draws these rings.

| ring | layers | width | spacing and its rule |
|---|---|---|---|
| body tap | p+ Activ, pSD, Cont, Metal1 | 0.30 um | 0.45 um from the devices, pSD.b |
| n-ring | NWell, n+ tie with Cont and Metal1 | 1.05 um | 0.60 um from the body tap, nmosi.b and nmosi.c |
| nBuLay | nBuLay | the whole well | ends 0.40 um inside the n-ring's outer edge, as the kit's isolbox does |
| guard | p+ Activ, pSD, Cont, Metal1 | 0.30 um | 0.30 um outside the n-ring, NW.f |

The n-ring follows the kit's isolbox PCell: its inner 0.65 um lies on nBuLay, which nmosi.d asks
to be at least 0.62 um. nmosi.b asks 1.24 um of nBuLay around any diffusion in the isolated
p-well, and that sets the 0.60 um between body tap and n-ring. Body, ring and guard are the
terminals `body`, `ring` and `guard`. The ring may share the body's net, and the guard's net must
differ from both.

Each device keeps its end taps inside the well, so every NMOS diffusion has a contacted p+ tap
within 0.27 um. A pair has no end taps, and the body tap ring lies within 1.5 um of its diffusion.
In the pumps the n-ring is tied to the well's body net. In `isowell_test` it is a
port of its own, ISO, so that extraction shows body, ring and substrate as three nets.

### What Magic extracts

Magic draws p-well only around diffusion, grown by 0.13 um with gaps under 0.84 um closed. A trial
with `signoff extract` on one NMOS with a single p+ tap at 1.1, 1.105, 1.5, 3, 20, 20.005 and
25 um from its diffusion gave the body on the tap's net at every distance
(tests/cases/guard_ring.py records the lines). The extractor takes all of nBuLay that no NWell
covers as one body node, and only an NWell across the well split the body into a net of its own.
The guard-ring check therefore takes each such piece of nBuLay as one isolated p-well, and holds
the distance from NMOS diffusion to a contacted body tap to LU.b's 20 um.

### isowell_test

Two NMOS of w = 30 um, l = 0.13 um and ng = 10 share one isolated well. `make` builds it from
design/isowell_test.sch, and `signoff run signoff/pump.toml` passes DRC, LVS and extraction on
it, with an area of 204.4 um2. The extracted netlist puts every finger's body on B, apart from
the ring ISO and the substrate GND:

    X0 D2 G2 S2 B sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0

## Cross-coupled pair

`obelo.pair.pair` draws two equal transistors whose gates are crossed to each other's drain, as
the NMOS and the PMOS switches of a doubler stage need. Both devices share one PCell diffusion of
2n + 2 fingers, where n is the finger count of each device. A dummy finger sits at each end, and
the fingers in between are taken two at a time. Each such unit belongs to one device and shares
its drain strip between its two fingers, with a source strip on either side. The units follow the
pattern ABBA (the default) or ABAB, and with ABBA and n a multiple of 4 both devices have the
same centroid.

Every drain strip is therefore an inner strip of the same width, and each device owns n / 2 of
them. The two drains have the same area and perimeter whatever the pattern, and the end strips,
which are narrower, belong to the dummies and the source. The dummies have drain, gate and source
on the source net, so LVS drops them as shorted devices.

| terminal | metal | where |
|---|---|---|
| drain of A | Metal2 | a track across the upper half of the fingers, on a Via1 pad on each of A's drain strips |
| drain of B | Metal2 | a track across the lower half |
| source | Metal1 | a bar below the fingers, joining the source strips and the dummy gates |
| gate of A | Metal1 | a bar above the fingers, on B's drain net |
| gate of B | Metal1 | a bar below the source bar, on A's drain net |

B's drain track runs out to the right and up to A's gate bar, and A's drain track out to the left
and down to B's gate bar. The body is left to the well around the pair.

| parameter | limit | from |
|---|---|---|
| fingers of each device | even, at least 2 | each drain strip is shared by two fingers of one device |
| finger width | at least 0.79 um | two Via1 pads and the Metal2 space between the drain tracks |
| the whole diffusion | the device limits above, for 2n + 2 fingers | the PCell |

`obelo.pair.find_pairs` picks the pairs out of a netlist's devices: equal kind, w, l and ng, one
source, one body, and each gate on the other's drain.

## N-well

`obelo.wells.n_well` places PMOS devices and pairs with the same body net in a row inside one
n-well. A contacted n+ tie ring 0.30 um wide runs 0.30 um outside the devices, the NWell encloses
it by 0.24 um (NW.e), and a contacted p+ guard ring 0.30 um wide runs 0.30 um outside the NWell
(NW.f). The tie ring is the terminal `body` and the guard ring the terminal `guard`, and the two
may share a net, as the FBB pump's stage-1 n-well on ground does. `obelo.wells.isolated_well`
takes pairs as well as devices. `obelo.place.wells` draws one well for each body net and kind of a
netlist's devices, since one net may be the body of an isolated well and of an n-well at once.

### xpair_test

An NMOS pair of w = 30 um and a PMOS pair of w = 60 um, each device with ng = 12 and l = 0.13 um,
the NMOS in an isolated well and the PMOS in an n-well. The two guard rings are joined on Metal1.
The extracted netlist (`signoff extract`, tests/fixtures/drains) gives these drain figures, summed
over each drain net, against the hand calculation of six inner strips of 0.38 um (Cnt.a plus
twice Cnt.f) by the finger width.

| pair | finger width | drain area, each drain | drain perimeter, each drain | hand calculation |
|---|---|---|---|---|
| NMOS MN1/MN2 | 2.5 um | 5.7 um2 | 34.56 um | 6 x 0.38 x 2.5 = 5.7 um2, 6 x 2 x (0.38 + 2.5) = 34.56 um |
| PMOS MP1/MP2 | 5 um | 11.4 um2 | 64.56 um | 6 x 0.38 x 5 = 11.4 um2, 6 x 2 x (0.38 + 5) = 64.56 um |

Magic splits each shared drain strip evenly between its two fingers and counts the gate edges in
the perimeter.

## Drain check

`python3 -m obelo.checks.drains SCHEMATIC EXTRACTED --cell CELL` runs in `make` on the cells with
pairs, after `signoff extract` has written their extracted netlists. It finds the pairs in the
schematic, computes each drain net's area and perimeter from the finger geometry, and fails when
the extracted figure on that net is more than 1 % off, or when the two drains of a pair differ by
more than 1 %. A missing or garbled netlist, a device without its diffusion figures and a
schematic without a pair fail with exit 2.

## Capacitor array

`obelo.array.capacitor_array` draws MIM capacitors as equal units of the kit's cmim PCell in one
grid, inside a dummy ring. `obelo.array.from_netlist` takes the cap_cmim instances of a netlist,
each one capacitor of m units, and refuses units of different sizes.

Units are assigned in pairs that mirror each other through the grid's centre, so every
capacitor's centroid is the centre. The pairs are taken nearest the centre first, and each goes to
the capacitor with the fewest units beside it, then to the one furthest behind its share. Two
capacitors of equal count come out as a checkerboard. Capacitors with odd counts are taken in
pairs after the even units, and each pair shares one mirrored pair of cells, so that the two sit
off the centre by equal and opposite steps. Where their number is odd, the first takes the centre
cell, which only an odd grid has. Cells left over become dummy units on the dummy net. Without a
given shape, the squarest grid that routes is taken, with its sides at most 4 to 1.

An array may also be given bands, its bottom-plate nets from the outside in. Each band takes
mirrored pairs of whole rows from the outside in until its units fit, and its capacitors are
assigned as above within those rows. A lone odd capacitor in a band takes one cell of a mirrored
pair and leaves the other cell a dummy. The pumps band their capacitors by clock, so that each row
holds one phase only (doc/floorplan.md).

| parameter | limit | from |
|---|---|---|
| unit w and l | at least 1.14 um, on the 5 nm grid | MIM.a |
| unit area | 1.3 um2 to 5,625 um2 | MIM.f, MIM.g |
| ring width | at least 1.14 um, each strip under 5,625 um2 | MIM.a, MIM.g |
| nets | a top and a bottom net for each capacitor, top nets not shared, no net both a top and a bottom, none the dummy net | our own |

For 18.2 um units the pitch is 20.0 um across columns and 20.45 um across rows, and for 25.8 um
units it is 27.6 um and 28.05 um. Across columns
the MIM-to-MIM gap of 1.8 um is twice MIM.c plus the 0.6 um space of wide Metal5. Across rows each
unit's Metal5 reaches 1.05 um below its MIM, because Via4 must keep 0.81 um from MIM. That rule,
MIM.i, is in the kit's Magic rules and not in its KLayout decks, so the array holds it by
construction and tests/test_array.py measures it.

| plate | route | terminal |
|---|---|---|
| bottom (Metal5) | Via4 below each unit to a Metal4 track under its column, one track for each bottom-plate net in that column, down to one Metal3 bus for each bottom-plate net under the ring's bottom strip | the Metal3 bus, along the foot of the array |
| top (TopMetal1) | TopVia2 to a TopMetal2 track along its row, one track for each capacitor in that row, out to a TopMetal1 lane right of the ring | the foot of the lane |
| dummy ring | four MIM strips 2 um wide at the units' gap, one Metal5 ring and one TopMetal1 ring, shorted by TopVia1 in the corners | Metal2 in the lower left corner, stacked down with its Via4 0.81 um from the strips |

Capacitors are grouped by bottom-plate net, in the order their nets first appear, for their
TopMetal2 tracks and their lanes. Neighbouring tracks and lanes then tend to swing in phase.

A row holds as many TopMetal2 tracks as fit over a unit at a 4 um pitch, which is four for an
18.2 um unit, and a grid whose rows need more is refused with the row named. The dummy ring has
both plates on the dummy net, and LVS drops it as a shorted device. Metal1 to Metal3 stay free
under the array apart from the buses at its foot, for the switches and wells that sit there.

### caparray_test

Two capacitors of 8 units of 18.2 um by 18.2 um each, 499.8 fF a unit and 3.998 pF a capacitor
at the typical corner by the model's area and perimeter terms, in a 4 x 4 checkerboard. The
schematic shows each as one cap_cmim with m = 8. The footprint is in doc/floorplan.md.

### pump_stage

One doubler stage: the NMOS pair MN1/MN2 in an isolated well on BN with its n-ring on ISO, the
PMOS pair MP1/MP2 in an n-well on BP, and the pump capacitors C1 (U to CK) and C2 (D to CKB), four
units of the pumps' 1 pF unit each, with the top plates on the pumped nodes and the Metal5 bottom
plates on the clocks. It is one stage's tile of the pumps' floorplan (doc/floorplan.md), drawn by
the same code: C2 in the lower two rows, C1 in the upper two, the wells between them along the
middle dummy strip, and each top plate dropped through the gap beside the strip onto the pairs'
drain tracks. The steady nets run on Metal3 trunks under the wells, under a Metal4 plate on GND.
The dummy ring is tied to the ground trunk. U and D are labelled on the NMOS pair's drain tracks.

## MOS capacitor

`obelo.moscap.mos_capacitor` draws a MOS capacitor: one wide sg13_lv_nmos whose source, drain and
body share a net, in a p-well isolated by nBuLay on that net. The gate is one plate, and the
joined source, drain, body and n-ring are the other, which we call the plate net.
`obelo.moscap.capacitors` finds such devices in a netlist, so a schematic shows the capacitor as a
plain kit NMOS with its drain, source and body on one net, and LVS compares its w and l like any
other device's.

In a pump the gate goes on a pumped node and the plate net on that node's clock, the net of the
MIM unit's bottom plate. The voltage across the oxide is then about the stage's input, 0.4 V,
0.8 V and 1.2 V for stages 1 to 3 at no load. The p-well and its n-ring are both on the clock, so
their junction is shorted, and the junction of the n-ring and nBuLay to the substrate swings with
the clock and loads only the clock driver. Turned round, that junction would hang on the pumped
node and take its swing, which is the load that the floorplan works to keep small.

| terminal | metal | where |
|---|---|---|
| gate | Metal2 | a spine right of the rows, with a Via1 pad on each row's gate bar |
| body | Metal1 | the p+ body tap ring, on the plate net |
| ring | Metal1 | the n+ tie of the n-ring, on the plate net |
| guard | Metal1 | the outer p+ guard ring, which must be on another net |

The fingers are split into rows of equal count, each row one PCell device, and the rows are
stacked so that the capacitor comes out about square. Each row has a poly bar above its fingers,
contacted along its whole length under a Metal1 gate bar, and a Metal1 plate bar below that joins
every source and drain strip. The plate bar lies on a contacted p+ tap strip as long as the row,
and runs out left over the body tap ring to the n-ring's tie, which joins channel, well and ring
on Metal1. The tap strip under each row keeps every point of the diffusion within 20 um of a tap,
as Magic's rule LU.b measures it (below). The capacitor uses no metal above Metal2, so that the
MIM array's Metal3 buses and Metal4 tracks can pass over it. The wells and rings are those of the
isolated well, drawn by `obelo.wells.isolation_rings`.

| parameter | limit | from |
|---|---|---|
| kind | NMOS only | our own, from the C-V below |
| l | 0.13 um to 10 um, on the 5 nm grid | nmos_minL, nmos_maxL |
| finger width w/ng | 0.3 um to 10 um, a multiple of 10 nm | nmos_maxW and the device primitive's own limit |
| ng | 1 to 100, for the whole device and for each row | nmos_maxNG |
| rows | a divisor of ng, by default the one that gives the squarest outline | our own |
| nets | gate, plate and guard all different | our own |

### Choice of device

With the gate above the other plate, as in every pump stage, an NMOS moves towards inversion and a
PMOS in its n-well towards accumulation. The kit's PMOS gains capacitance only above about 0.8 V,
so it stays near depletion over most of the range.
The table gives both at the same size (w = 160 um, l = 10 um, ng = 16), from
`python3 characterise/moscap/cv.py` on build/netlist/moscap_test.spice and on
characterise/moscap/pmos_candidate.spice.

| corner | device | 0.4 V | 0.8 V | 1.2 V | gate current at 1.2 V |
|---|---|---|---|---|---|
| typical | NMOS | 10.76 fF/um2 | 12.20 fF/um2 | 12.63 fF/um2 | 398.5 pA/um2 |
| typical | PMOS | 3.03 fF/um2 | 6.07 fF/um2 | 11.74 fF/um2 | 0.21 pA/um2 |
| slow_cold | NMOS | 10.25 fF/um2 | 11.93 fF/um2 | 12.33 fF/um2 | 61.5 pA/um2 |
| slow_cold | PMOS | 2.85 fF/um2 | 5.17 fF/um2 | 11.45 fF/um2 | 0.029 pA/um2 |
| fast_hot | NMOS | 11.26 fF/um2 | 12.54 fF/um2 | 12.99 fF/um2 | 2,206 pA/um2 |
| fast_hot | PMOS | 3.24 fF/um2 | 6.86 fF/um2 | 12.08 fF/um2 | 1.87 pA/um2 |

Stages 1 and 2 need the NMOS, which gives three and a half times the PMOS's capacitance at 0.4 V.
At 1.2 V the PMOS gives 93 % of the NMOS's capacitance with under a thousandth of its gate
current, so it is a candidate for stage 3, where the NMOS's gate current is the main cost. The
sizing study takes that up. The primitive draws NMOS only for now.

The channel length is the kit's longest, 10 um, for the most gate area per finger. Each finger is
one device line in the extracted netlist, so 16 fingers of 100 um2 make 1,600 um2. The channel
fills from the strips at both ends of each finger, and characterise/moscap/nqs.cir compares one
10 um by 10 um finger at slow_cold in the kit's non-quasi-static model (rfmode = 1) at 1 kHz and
10 MHz. It loses 7.0 % at 0.2 V, 0.5 % at 0.4 V and under 0.1 % at 0.8 V and 1.2 V, so at the
pump's clock the channel follows. The quasi-static model that the benches use gives the same
figure at both frequencies, and the rf model 4 % to 5 % more at both.

### C-V of the extracted capacitor

`signoff extract signoff/pump.toml moscap_test` writes the extracted netlist, and
`python3 characterise/moscap/cv.py build/extracted/moscap_test.spice --svg doc/moscap_cv.svg`
runs it at the three corners with small-signal AC at 10 MHz from -0.4 V to 1.4 V across the
capacitor, and drew the plot. The extracted netlist is the same as the one that `signoff run`
extracts. Its capacitance includes 0.22 pF of wiring on the gate, 0.20 pF of it to the plate net,
which is why it reads about 0.2 pF above the schematic at every point. The figures below come
from the run on the layout of this section.

![C-V of the MOS capacitor](moscap_cv.svg)

| corner | 0 V | 0.4 V | 0.8 V | 1.2 V | MIM, same cell |
|---|---|---|---|---|---|
| typical | 1.71 fF/um2 (2.74 pF) | 10.89 fF/um2 (17.42 pF) | 12.33 fF/um2 (19.72 pF) | 12.76 fF/um2 (20.41 pF) | 1.52 fF/um2 |
| slow_cold | 1.62 fF/um2 (2.60 pF) | 10.38 fF/um2 (16.61 pF) | 12.06 fF/um2 (19.29 pF) | 12.46 fF/um2 (19.93 pF) | 1.37 fF/um2 |
| fast_hot | 2.43 fF/um2 (3.88 pF) | 11.39 fF/um2 (18.22 pF) | 12.67 fF/um2 (20.27 pF) | 13.11 fF/um2 (20.98 pF) | 1.37 fF/um2 |

Per um2 of gate the capacitor gives 7 to 8 times MIM's capacitance per um2 at 0.4 V, and 8 to 10
times at 0.8 V and 1.2 V. Per um2 of its footprint with well and rings it gives 61 % of that. This confirms the figures of design review finding 19 on the extracted
cell: 16.6 pF at 0.4 V and slow_cold against the reviewer's 16.9 pF, 19.9 pF at 1.2 V against about
20 pF, and 2.6 pF to 3.9 pF at 0 V, inside the reviewer's 2.2 pF to 4.4 pF. At 1.2 V and typical
the capacitor gives 0.83 of the oxide's 15.41 fF/um2 (eps0 x 3.9 / toxo, toxo = 2.2404 nm), and
tests/test_moscap_cv.py holds one finger between 0.6 and 1.0 of that figure.

| corner | gate current at 0.4 V | 0.8 V | 1.0 V | 1.2 V |
|---|---|---|---|---|
| typical | 1.62 pA/um2 | 41.4 pA/um2 | 139 pA/um2 | 398 pA/um2 |
| slow_cold | 0.21 pA/um2 | 6.10 pA/um2 | 21.0 pA/um2 | 61.4 pA/um2 |
| fast_hot | 11.5 pA/um2 | 246 pA/um2 | 795 pA/um2 | 2,201 pA/um2 |

For 1,600 um2 at 1.2 V that is 0.64 uA at typical and 3.52 uA at fast_hot, against the pump's
1 uA load.

### Caveats

- The capacitance is small near rest. At 0 V the capacitor gives 1.6 fF/um2 to 2.4 fF/um2, a
  little above MIM's, and it reaches 80 % of its value at 1.2 V only between 0.3 V and 0.4 V (just
  under 0.3 V at fast_hot). A stage whose input has not risen yet gets little from it.
- The LV gate oxide is rated for 1.2 V, and we hold the voltage across any MOS capacitor to at
  most 1.32 V, the rating plus 10 %. Stage 3 sits at about 1.13 V unloaded at slow_cold, which is
  the highest.
- The gate current grows three to five times for each 0.2 V and is highest at fast_hot, so stage 3
  pays most for MOS capacitance.
- The p-well, n-ring and nBuLay junctions sit on the plate net. On a clock they add to the clock
  driver's load, which the benches' ideal clocks do not show.

### moscap_test

One capacitor MC of w = 160 um, l = 10 um and ng = 16 (1,600 um2 of gate, the probe's size) in
four rows of four fingers, with four 1 pF MIM units CM (25.8 um by 25.8 um, m = 4) drawn over it on
nets of their own.

| port | meaning |
|---|---|
| G | gate |
| K | source, drain, body and n-ring |
| MT | top plate of the MIM units |
| MB | bottom plate of the MIM units |
| GND | substrate, guard ring and the MIM array's dummy ring |

The capacitor with its well and rings is 49.7 um by 52.5 um, 2,612 um2, of which 61 % is gate.
The cell is 65.5 um by 64.5 um, 4,224 um2, which the MIM array sets. `signoff run
signoff/pump.toml` passes DRC, LVS and extraction on it. LVS compares sizes: trial runs with the
schematic netlist edited to w = 150 um, and then to l = 9.5 um, failed with the device named.

The capacitor keeps to Metal1 and Metal2 and has no Via4, and tests/test_moscap.py measures MIM.i
on the drawn cell as tests/test_array.py does on the array. We ran Magic's full rules once on the
built moscap_test and caparray_test (characterise/moscap/magic_drc.tcl). The first drawing, without
the tap strip under each row, broke LU.b in two places, since the middle of an inner row lay more
than 20 um from every tap. With the strips, Magic finds no fault in the capacitor. On both cells
it still reports MIM.i (16 in moscap_test, 64 in caparray_test), MIM.c + MIM.d + M5.b (12 and 12)
and MIM.e (32 and 80), all in the array. Its MIM.i markers are 5 nm slivers along MIM edges, where
the array keeps Via4 at exactly 0.81 um. A copy of caparray_test drawn with the Via4 at 0.815 um
(obelo.array.MIM_TO_VIA4 set to 815 in a Python session before the layout script's build) gave no
MIM.i finding and the same MIM.c + MIM.d + M5.b and MIM.e findings. The KLayout deck passes both
cells, and these findings are not settled here.

## Pumps

`pump_fbb` and `pump_twin` are drawn by `obelo.pump.build` from their netlists, on the floorplan
of doc/floorplan.md. Each stage k is a cross-coupled NMOS pair from V(k-1) to U(k) and D(k), a
PMOS pair from there to V(k), and the capacitors C(k)U from U(k) to CK and C(k)D from D(k) to
CKB. VIN is V0 and VOUT is V3.

| cell | stages | bodies | capacitors |
|---|---|---|---|
| `pump_fbb` | three, and the bias stage from VOUT to V4 (8 um NMOS of l = 0.3 um and 16 um PMOS of l = 0.13 um, ng = 4) | the paper's map in design/body_map.txt | 4 units of 1 pF, and 1 unit for each bias capacitor |
| `pump_twin` | three | each on its own source | 4 units of 1 pF |

The switches of stages 1 to 3 are 30 um NMOS and 60 um PMOS, ng = 12, l = 0.13 um. The bias NMOS
are 0.3 um long, so that the bias stage's two halves draw equal charge (doc/benches.md, Phase
balance). One well is drawn
for each body net and kind, each isolated well with its n-ring on its body net.

| port | meaning |
|---|---|
| VIN | input rail, V0 |
| CK, CKB | clocks, on the bottom plates |
| VOUT | output, V3 |
| GND | substrate, guard rings and the dummy ring |
| VLOAD | `pump_fbb` only, the load's rail behind the load switch |

Every U(k) and D(k) is labelled on its first pair's drain track, and V1, V2 and in `pump_fbb` V4 on
their Metal3 trunks, so that a bench can probe them in the extracted netlist. `pump_fbb` holds the
load switch as an instance of its block, turned on its side under the two spare columns of the
array and joined to the VOUT and GND trunks on Metal4 (doc/floorplan.md). Both pumps pass DRC, LVS
and extraction in `signoff run signoff/pump.toml`, and the drain check holds their pairs.

## Chain

`obelo.device.chain` draws fingers of one diffusion in series with their gates tied, which the
load switch uses as long pseudo-resistors. It is one PCell device of as many fingers as the chain
has members, with no metal of ours on the strips between fingers, so that each finger's drain is
the next one's source. A stub of Metal1 lengthens each inner strip to the least area that M1.d
asks. `obelo.block.chains` finds the chains in a netlist: single-finger devices of one kind, w, l,
gate and body, joined drain to source through nets that reach nothing else and are no port.

| terminal | metal | where |
|---|---|---|
| gate | Metal1 | a bar above the fingers |
| end | Metal1 | a bar under each end strip, one on each outer net |
| body | Metal1 | a contacted tap column at each end |

## Substrate row

`obelo.wells.substrate_row` places NMOS devices and chains whose bodies are on ground in a row in
the substrate, inside one contacted p+ tap ring on ground. The ring keeps the same distance from
the n+ diffusion as the body tap of an isolated well. Its terminal is `guard`.

## Blocks

`obelo.block.block` draws a small block from its schematic netlist. The PMOS, which must share one
body net, go into n-wells and the NMOS, whose bodies must be on ground, into substrate rows. A row
is at most 120 um wide, and each row gets a channel of Metal3 tracks above it, the last one below
it too. Gates drop on Metal2 to the channel above their row, and drains, sources, chain ends and
rings drop to the channel below. A net found in more than one channel is carried between them on
a Metal2 riser right of the rows. Each port leaves on its track in the bottom channel.

Drops of different nets keep 0.65 um between centres (Metal2 space included), so the router
spreads drains along their bars and moves a gate drop that would cross a Metal2 drain bar. The
router refuses a PMOS body on a second net, an NMOS body off ground, a port that reaches no device
and a terminal whose role it cannot route, and names the block.

`load_switch` is drawn by layout/load_switch.py with this router from design/load_switch.sch
(doc/load_switch.md). Its rows are at most 120 um long, so that the block fits on its side under
two columns of the pumps' array. As `make` builds it, it is 127.0 um by 54.8 um, with its 19 PMOS
(two of the chains among them) in two n-well rows on VOUT and its 10 NMOS in one substrate row. It passes
DRC, LVS and extraction in `signoff run signoff/pump.toml` alone, and the guard-ring check holds
it.

## Body-map check

`python3 -m obelo.checks.body_map NETLIST ...` runs in `make` on the schematic netlists of both
pumps and of `load_switch`. The map is one table, design/body_map.txt, which gives each switch's body net by cell,
kind and stage. A switch belongs to stage k when its drain or source is U(k) or D(k), so the check
reads the stage from the netlist and never from instance names. The check reads each netlist
flat, and a row whose stage is a block's name holds every device inside that block, so the load
switch's PMOS are held to VOUT and its NMOS to ground in `pump_fbb` as in the cell alone. It reports a switch whose body
differs from its row, a switch with no stage or on two stages, a switch without a row, a row
without a switch, and any device that is neither a known MOSFET nor a cap_cmim. A missing or
garbled netlist or map, a netlist with an `.include` line, and a cell without rows fail with
exit 2.

The check holds bodies, not the number of devices, so a pair with one device deleted passes it.
A bias-stage switch wired to U2 would count as a stage-2 switch, whose body is VOUT too, and pass.
LVS does not see either, since both would be in the schematic.

## Guard-ring check

`python3 -m obelo.checks.guard_ring FILE.gds ...` runs on every built layout in `make`. It flags
any nBuLay region without a closed, contacted NWell ring, any isolated p-well holding NMOS
without a contacted body tap within 20 um, and any isolated well or n-well without a closed,
contacted p+ guard ring connected to GND. Contacts along a ring may lie at most 12 um apart, twice
the 6 um of tie that LU.c1 and LU.d1 allow beyond a contact. A missing, garbled or ambiguous GDS
fails with exit 2.

The check takes an NMOS diffusion as reached when any part of it lies within 20 um of a tap,
while Magic's LU.b asks it of every point. A capacitor of six rows of eight 10 um fingers with the
tap strips under its rows cleared breaks Magic's LU.b in 20 places (characterise/moscap/magic_drc.tcl on
that layout, as tests/cases/guard_ring.py draws it) and passes the check.
tests/test_guard_ring.py keeps it as a listed miss, marked to fail. The kit's KLayout deck, which
signoff runs, also passed the first drawing of the MOS capacitor, which Magic's rules flagged.

## Dummy-ring check

`python3 -m obelo.checks.dummy_ring FILE.gds ...` runs on every built layout in `make`. A capacitor
array's dummy ring is a MIM device with both plates on one net, which LVS drops as a shorted dummy,
so neither DRC nor LVS sees a missing piece of it. The check follows each MIM shape's plates
through Vmim and the metals. A unit has its plates on two nets and a dummy has both on one. Units
closer than 5 um to one another form one array, and the dummies inside the units' bounding box
fill their places in it. A dummy unit, a dummy as wide and as high as some unit of the layout,
joins an array within 5 um of it, and further dummy units join through it in the same way. A column
of dummy units beside the units, as the pumps draw over their load switch, is thus part of the
array and not its ring. Dummies of any other size, such as ring strips and middle strips, never
join, and dummy units with no unit within 5 um form no array. Along every edge of the array's
outline some other MIM must face the edge within 5 um over its whole length, so that a gap of one
grid step is flagged with its place. Every MIM shape also needs Metal5 under it and a Vmim cut
under TopMetal1, without which its top plate floats. A cell without an array says so and passes,
and so does a lone MIM capacitor with no MIM within 5 um. A missing or garbled GDS fails with exit 2.

`obelo.array` spaces its units 1.8 um across columns and 2.25 um across rows and draws the ring
strips at the same gaps. Each upright strip spans the units' height exactly, and the lying strips
run past the corners, so the ring of every array as built passes. The reach of 5 um is an unusual
value of our own, chosen to lie above both gaps. Arrays drawn closer than that to each other would
be judged as one, and so would two arrays that a chain of dummy units links.

tests/test_dummy_ring.py draws a small array with the library and cuts it. Each of the four strips
removed, a gap of one 5 nm step across a strip, a strip one step short of the corner, a strip
without cuts, a strip 5 um from the units (passes) and one step further (flagged), MIM without
Metal5, a lone capacitor, a cell without MIM and a missing or garbled GDS are cases. Arrays drawn
with one or two columns of dummy units on each side pass with their ring. Without the right strip
they are flagged along the outer edge of the right dummy column. With that column narrowed by
1 um its dummies no longer join, and the units' right edge is flagged along the row gap. A
capacitor between two dummy units without a ring is flagged as an array, and the dummy units
alone are no array. The review's survivor, `moscap_test` built from its fixture netlist with one
strip of its ring removed, is flagged, and `pump_fbb` and `pump_twin` built from theirs pass. A gap
in a lying strip where it runs past the outermost units faces no unit and is not flagged, which
the tests keep as a listed miss, marked to fail. The planted fault dummy_strip_missing removes the
right-hand strip of every array in the layout only, and signoff/pump.toml holds the check's
message on `moscap_test` to it.
