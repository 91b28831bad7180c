# extract.tcl -- Magic batch script template used by usfx::layout::extract.
#
# Run as: magic -dnull -noconsole -rcfile <kit magicrc> <this script, filled in>
# Placeholders (each replaced by one Tcl word by usfx::layout::magic_script):
#   @RUNDIR@  folder that receives the .ext files and both netlists
#   @MAG@     the cell's layout (.mag) in the kit
#   @LVS@     file name of the LVS netlist (devices only, no parasitics)
#   @SIM@     file name of the simulation netlist (parasitic R and C)
#   @RTOL@    extresist's tolerance (layout.tcl: extresist_tolerance)
# Lines the caller reads from the log:
#   USFX-CELL name | USFX-BBOX x1 y1 x2 y2 (FIXED_BBOX, internal units) |
#   USFX-SCALE um per internal unit | USFX-DONE | USFX-ERROR message
# Whatever happens the script quits, so Magic never waits for input.

set usfx_rc [catch {
    cd @RUNDIR@
    load @MAG@
    select top cell
    puts "USFX-CELL [cellname list self]"
    puts "USFX-BBOX [property FIXED_BBOX]"
    puts "USFX-SCALE [cif scale out]"
    # Write the .ext file into the run folder, never next to the kit's layout, and
    # read it from there (-p): a stale .ext beside the layout would win otherwise.
    extract path @RUNDIR@
    extract all
    # LVS netlist: device parameters only, no parasitics.
    ext2spice lvs
    ext2spice -p @RUNDIR@ -o @LVS@
    # Resistance of every net of the cell (extresist all: .sim and .nodes first, then
    # the .res.ext file of R networks, each device terminal a node of its own).
    ext2sim labels on
    ext2sim -p @RUNDIR@
    extresist tolerance @RTOL@
    extresist all
    # Simulation netlist: every parasitic capacitor and the R networks.
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -p @RUNDIR@ -o @SIM@
} usfx_msg]
if {$usfx_rc} {
    puts "USFX-ERROR [string map {\n { }} $usfx_msg]"
} else {
    puts "USFX-DONE"
}
quit -noprompt
