# piecegrid: Magic batch extraction of one kit cell. Filled by piecegrid/extract/flow.py;
# every {{...}} is a placeholder, {...} are Tcl. Run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <this file>
# from a folder under build/: nothing is written beside the kit's files.
set cell {{cell}}
set work {{work}}
set resistance {{resistance}}

# the layout, from the kit's mag/ view (read-only: never saved)
load {{mag}}
if {[cellname list self] ne $cell} {
    puts stderr "PIECEGRID_ERROR: loaded [cellname list self], wanted $cell"
    quit -noprompt
}
select top cell

# .ext files go to the work folder, not beside the .mag
extract path $work
extract style ngspice
# Magic's default extract options are kept (no `extract no all`)
if {$resistance} {
    extract do resistance
}
extract all
if {$resistance} {
    extresist all
}

ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice format ngspice

# C only, from this very extraction: the LVS netlist, and the capacitance reference of the R flow
ext2spice extresist off
ext2spice -p $work -o [file join $work $cell.c.spice]
if {$resistance} {
    ext2spice extresist on
    ext2spice -p $work -o [file join $work $cell.rc.spice]
}
puts stdout "PIECEGRID_DONE"
quit -noprompt
