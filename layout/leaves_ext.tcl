# ----------------------------------------------------------------------
# leaves_ext.tcl  drawn leaves extracted, parallel fingers merged
# ----------------------------------------------------------------------
# make leaves (Magic in batch, from the project root, after make layout)
# Magic extracts one device a finger; merged, the two OTAs add no devices to the modulator's
# schematic count. Capacitance as signoff's own extraction: flat, C only, no threshold.

set leaves {ota cmfb int1_sw int1_caps refsw}
set out build/leaves
file mkdir $out
cd $out
foreach f [glob -nocomplain *.ext *.spice] { file delete $f }
addpath ../layout
drc off
locking disable

# a Tcl error must end Magic: make finds the missing netlist
if {[catch {
    foreach cell $leaves {
        # flat copy: one extraction, as signoff's
        load $cell
        select top cell
        expand
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        extract do local
        extract no resistance
        extract do aliases
        extract all

        # ngspice, flat, ports in the layout's port order (the schematic's)
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice merge conservative
        ext2spice -o ${cell}_flat.spice

        # the subcircuit under the leaf's own name
        set fh [open ${cell}_flat.spice r]
        set text [read $fh]
        close $fh
        if {![regsub -line "^\\.subckt ${cell}_flat " $text ".subckt $cell " text]} {
            error "no subcircuit ${cell}_flat in ${cell}_flat.spice"
        }
        set fh [open $cell.spice w]
        puts -nonewline $fh $text
        close $fh
    }
} problem]} { puts "Error: $problem" }
quit -noprompt
