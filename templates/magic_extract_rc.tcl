# magic_extract_rc.tcl -- Magic batch script: extract one cell with its
# wires' resistance (Magic's extresist flow) into a SPICE subcircuit.
# Placeholders: MAG layout file, MAGDIR its folder, CELL cell name,
# OUTDIR folder for the .ext, .sim and .res.ext files, OUT SPICE file to
# write, TOL extresist's tolerance, IGNORE `extresist ignore` lines (the
# wells, netlist.tcl rc_body_nets), EXTRA the library's own ext2spice
# options (kit.tcl, extract_opts; often none).
addpath @MAGDIR@
load @MAG@
select top cell
extract path @OUTDIR@
extract all
# the .sim and .nodes files the extresist of Magic before 8.3.597 reads;
# a later Magic reads the .ext itself, and writing them costs nothing
ext2sim labels on
ext2sim -p @OUTDIR@ -o @OUTDIR@/@CELL@.sim @CELL@
extresist tolerance @TOL@
@IGNORE@
# every net (but the ignored ones) becomes a network, whatever its
# estimated delay: netlist.tcl checks that each wire above its bound has
# resistors, and writes the .res.ext it reads the node capacitances from
extresist all
# as magic_extract.tcl: ext2spice lvs sets hierarchy and device options,
# cthresh 0 keeps every parasitic capacitance
ext2spice lvs
ext2spice cthresh 0
@EXTRA@
ext2spice extresist on
ext2spice -p @OUTDIR@ -o @OUT@ @CELL@
quit -noprompt
