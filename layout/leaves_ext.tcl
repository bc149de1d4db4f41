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

# ngspice needs a DC path from metal that only capacitors reach, and from a substrate with no
# tap (Magic's VSUBS): 1e15 Ohm and 1 mOhm to ground, as signoff's own extraction
proc dc_paths {text} {
    regsub -all {\n\+} $text " " flat
    set ports {}
    set wired {0}
    set capped {}
    foreach line [split $flat "\n"] {
        set t [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $t 0]] {
            .subckt { set ports [lrange $t 2 end] }
            x* {
                set i [lsearch -glob $t sky130_*]
                if {$i < 0} { error "no kit device in: $line" }
                lappend wired {*}[lrange $t 1 [expr {$i - 1}]]
            }
            r* { lappend wired {*}[lrange $t 1 2] }
            c* { lappend capped {*}[lrange $t 1 2] }
        }
    }
    set ties {}
    set n 0
    foreach node [lsort -unique $capped] {
        if {$node ni $wired && $node ni $ports && $node ne "VSUBS"} {
            lappend ties "Rfloat$n $node 0 1e15"
            incr n
        }
    }
    if {"VSUBS" in [concat $capped $wired] && "VSUBS" ni $ports} {
        lappend ties "Rsubstrate VSUBS 0 1m"
    }
    if {![llength $ties]} { return $text }
    set ties [join $ties "\n"]
    if {![regsub -line {^\.ends} $text "$ties\n.ends" text]} { error "no .ends" }
    return $text
}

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
        set text [dc_paths $text]
        set fh [open $cell.spice w]
        puts -nonewline $fh $text
        close $fh
    }
} problem]} { puts "Error: $problem" }
quit -noprompt
