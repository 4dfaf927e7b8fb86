# ircap

ircap tells an I/O designer which pin capacitances in a hand-written Liberty
file are wrong, by how much and why (Miller effect, residual fixture, unit
error, rise/fall mismatch), from its own ngspice runs, and writes a corrected
Liberty file and the timing models OpenSTA and Yosys read.  It is a Tcl 8.6
command set in the style of production characterisers (`define_cell`,
`char_pincap`, `qa_compare`, `write_findings`) that drives ngspice in batch.

## Two commands

On a fresh machine with the process kits in `$PDK_ROOT` (sky130A, ihp-sg13g2):

    bash scripts/demo     # set up, then run the default job on the shipped sample cells
    bash scripts/test     # set up, then run every test; ends with "N passed, N failed"

Both call `scripts/setup`, which installs what is missing from Debian's
packages by name: `tcl8.6 tcllib gnuplot-nox parallel`, and `ngspice`,
`netgen-lvs`, `yosys`, `klayout` when the machine has none on PATH.
Two tools are not served by Debian 13 in a usable version and must come with
the machine's EDA image: Magic (no Debian package) and OpenSTA (Debian's
`opensta` is a 2019 snapshot; OpenROAD's `sta` 3.x replaces it).
Needs: ngspice 45, Magic 8.3, OpenSTA 3.x (`sta`), Yosys, Netgen, tclsh 8.6.

## Use

    bin/ircap run SCRIPT.tcl     # evaluate a script with the ircap commands
    bin/ircap demo               # the default job
    bin/ircap version

or from tclsh: `lappend auto_path lib; package require ircap; namespace import ircap::*`.

Commands so far:

| command | what it does |
|---|---|
| `read_liberty FILE` | reads a Liberty file, returns a handle; cells are indexed at once and parsed when first asked for |
| `write_liberty FILE -from LIB ?-cells LIST? ?-capacitive_load_unit ff\|pf? ?-name N?` | writes header, templates, cells, pins, timing in the chosen unit, atomically |
| `report_liberty LIB ?-cells LIST?` | header units, thresholds, and pins with their capacitances in the library's unit |

Inside ircap every value is SI (F, s, V, A); the library's units apply only
when reading and writing Liberty.

## Layout

    bin/ircap        entry point
    lib/ircap/       package ircap, one file a concern (util, liberty, commands, ...)
    templates/       SPICE deck templates
    cells/           the I/O cells: netlists, Magic layouts, hand-written Liberty
    tests/           tcltest files (all.tcl runs them), cases/ (inputs ircap writes), fixtures/ (inputs from elsewhere)
    bench/           benchmarks: `tclsh bench/liberty_read.tcl`
    reports/         short committed reports, each written by one command
    build/           generated output (git-ignored)
