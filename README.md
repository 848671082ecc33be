# meekap

meekap is a Tcl package for Magic 8.3 that draws 3.3 V power cells on IHP SG13G2 and builds exb3 from them, a three-capacitor extended-binary step-down switched-capacitor converter that gives k/8 of a 3.3 V input. Every cell is tiled from hand-drawn leaf cells in mag/, each command saves one finished cell, and every cell has an xschem schematic, testbenches and a sign-off configuration.

The switch and transmission-gate cells are built so far. The rest of the converter is listed in signoff/pending with the reason for each open row.

## Requirements

| Tool | Use |
|---|---|
| Magic 8.3 | layout, extraction |
| xschem | schematics and netlists |
| ngspice | testbenches |
| Netgen | LVS, run by signoff |
| KLayout | the kit's DRC deck, run by signoff |
| signoff | the project's sign-off command |
| Python 3 with pytest | tests |

The IHP SG13G2 PDK is expected in $PDK_ROOT/ihp-sg13g2 ($PDK_ROOT defaults to /opt/pdk).

## Use

On a fresh machine, two commands do all the set-up:

    make          # builds every layout (build/mag) and netlist (build/netlist) from source
    make test     # runs the tests and signoff run signoff/meekap.toml

`.ci/run` installs pytest, builds from a clean tree and runs `make test`. `make drc`, `make lvs` and `make pex` run one sign-off group, and `make resim` runs the specification rows on the extracted netlists.

Magic finds the technology only through the project's .magicrc, so start it from the project root:

    magic -dnull -noconsole -T ihp-sg13g2 build.tcl

and inside Magic:

    package require meekap
    meekap::switch sw_n -type n -w 20 -nf 4 -ring psub -dir build/mag
    meekap::tgate tg -wn 20 -wp 40 -nf 4 -dir build/mag

## Cell commands

| Command | Options | Ports |
|---|---|---|
| meekap::switch NAME | -type n or p, -w total width in um, -nf fingers per row, -ring psub, nwell or none (default by type), -dir folder | D, G, S, and B with a ring |
| meekap::tgate NAME | -wn, -wp total widths in um, -nf fingers per row, -dir folder | A, B, GN, GP, VSS, VIN |

A width must be a whole number of rows of -nf fingers of 5 um. Any other width, a count below one, an unknown type, ring or option, or a missing value is refused with a Tcl error that names the nearest legal widths, and nothing is written.

## Sign-off

The project is judged by `signoff run signoff/meekap.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending, and no release is made while that list holds a row. signoff/meekap.limits.toml holds the specification's corners and limits and is never edited here.
