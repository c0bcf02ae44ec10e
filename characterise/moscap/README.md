# MOS capacitor against bias

## Design

`cv.py` measures the MOS capacitor of `moscap_test` as the pump will drive it. The gate G sits on a
pumped node and K, which joins source, drain, body and n-ring, on the stage's clock. For each
voltage from -0.4 V to 1.4 V across the capacitor, in 0.1 V steps, the deck finds the operating
point and runs small-signal AC at the pump's clock frequency of 10 MHz. The capacitance is the
imaginary part of the gate current over 2 pi f, and the gate current is the DC current out of the
gate's source. The four MIM units of the same cell are measured in the same deck at 0 V, so that
the MOS capacitor can be compared with MIM per um2.

| corner | MOS | MIM | temperature |
|---|---|---|---|
| typical | `mos_tt` | `cap_typ` | 27 C |
| slow_cold | `mos_ss` | `cap_bcs` | -40 C |
| fast_hot | `mos_ff` | `cap_bcs` | 85 C |

The gate area and the MIM area are read from the schematic netlist, w times l times m of each
device, 1,600 um2 of gate and 2,662.56 um2 of MIM. The simulated netlist is an argument, so that
the extracted netlist from signoff, with the same ports, runs through the same decks.

## Use

From the project's root, on the schematic netlist:

    python3 characterise/moscap/cv.py build/netlist/moscap_test.spice --csv /tmp/characterise-moscap/cv.csv --svg doc/moscap_cv.svg

and on the extracted netlist, which `signoff extract` writes in seconds and which is the same as
the one that `signoff run` extracts:

    signoff extract signoff/pump.toml moscap_test
    python3 characterise/moscap/cv.py build/extracted/moscap_test.spice --svg doc/moscap_cv.svg

The PMOS candidate of the same size, which doc/primitives.md compares with the NMOS, runs through
the same script with its own netlist as the schematic:

    python3 characterise/moscap/cv.py characterise/moscap/pmos_candidate.spice --schematic characterise/moscap/pmos_candidate.spice

Each corner runs in its own folder under `--out`, /tmp/characterise-moscap by default, with one
ngspice thread, and `--jobs` runs the three side by side. The script prints the sweep, the
capacitance per um2 at 0 V, 0.4 V, 0.8 V and 1.2 V beside MIM, the gate current per um2 at 0.4 V,
0.8 V, 1.0 V and 1.2 V, and the smallest and largest capacitance with the voltage of each, as
Markdown tables. The SVG plots capacitance per um2 against voltage with MIM's levels dashed. Its
first line names the command that wrote it, with the options in their short form, since an XML
comment cannot hold two hyphens in a row.

The study stops with a message and a non-zero status when ngspice fails or reports an error, or
when a corner prints a line that cannot be read, a voltage off the sweep, a voltage twice, fewer
points than the sweep or a capacitance that is not positive. tests/test_moscap_cv.py checks these
cases on stored logs and runs one 10 um x 10 um finger against the oxide capacitance of the kit's
model.

## Other runs

`nqs.cir` compares one 10 um by 10 um finger at slow_cold in the kit's quasi-static and
non-quasi-static models at 1 kHz and 10 MHz. It needs the non-quasi-static OSDI, which
`nqs.spiceinit` loads:

    mkdir -p /tmp/moscap-nqs && cp characterise/moscap/nqs.cir /tmp/moscap-nqs/
    cp characterise/moscap/nqs.spiceinit /tmp/moscap-nqs/.spiceinit
    cd /tmp/moscap-nqs && ngspice -b nqs.cir | grep ^finger

`magic_drc.tcl` runs Magic's full rules on one built layout, which signoff's DRC on this kit does
not do:

    GDS=build/gds/moscap_test.gds CELL=moscap_test magic -dnull -noconsole \
        -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc characterise/moscap/magic_drc.tcl
