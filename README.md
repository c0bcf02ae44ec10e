# Obelo

Obelo is a Python library of IHP SG13G2 layout primitives on `klayout.db` in which every
transistor body is a net of its own. It draws an NMOS in a p-well isolated by nBuLay with its own
body tap, n-ring and guard ring, an interdigitated cross-coupled pair with dummies, and a MIM
capacitor array with a dummy ring. Its first release is a three-stage cross-coupled voltage-doubler
start-up pump with forward body bias, beside a twin without it, signed off over corners and
mismatch. The pump with forward body bias holds a load switch with undervoltage release, which
keeps its load off until VOUT has risen. The next release adds a ring oscillator that runs from
the input rail and clocks the pump.

The specification is `signoff/pump.limits.toml`, and the design notes are in doc/.

## What it needs

| tool | used for |
|---|---|
| the ihp-sg13g2 kit under `$PDK_ROOT` | PCells, layer table, rules, models, xschem symbols |
| Python 3.11 with `klayout` and `numpy` | the library, the layout scripts and the benches' measurements |
| xschem | netlists of the schematics in design/ and the benches in benches/ |
| `signoff` | DRC, LVS, extraction, the specification's benches and the planted faults |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |

`signoff` is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`,
which holds every row, cell and fault not met or not built yet.

## Use

On a fresh machine, from the project's root:

    make          # installs the Python packages, builds every netlist, layout and bench deck from source, runs the guard-ring, dummy-ring, body-map and drain checks, holds U and D of each pump stage to the same load, and runs signoff run signoff/pump.toml
    make test     # runs the tests

`make` writes netlists to build/netlist, layouts to build/gds, bench decks to build/bench and the
sign-off's reports to build/signoff/pump. CI runs `.ci/run`, which installs what it uses, runs
both and prints `signoff/pending`. On two cores it took 39 minutes at commit 5ca5a18, most of it
in the two phase benches' 80 mismatch samples (doc/benches.md).

## Layout

| folder | holds |
|---|---|
| obelo/ | the library: kit access, device and chain, cross-coupled pair, wells, capacitor array, MOS capacitor, block router, the pumps' floorplan, netlist reader, checks, the benches' junctions and measurements |
| design/ | xschem schematics of the cells |
| layout/ | one layout script per cell, which reads the cell's netlist |
| benches/ | xschem benches of the specification's rows, and the well bipolar cards |
| signoff/ | `pump.toml`, the specification `pump.limits.toml` and the pending list |
| characterise/ | studies outside the sign-off configuration |
| doc/ | design notes and the design review table |
| tests/ | pytest tests, with case inputs in tests/cases and fault patches in tests/faults |
