# ----------------------------------------------------------------------
# integ1.tcl  first integrator drawn over the kit's generators
# ----------------------------------------------------------------------
# make layout (Magic in batch, from the project root)
# A net's metal4 column sits at the same x in every leaf, so integ1 joins stacked leaves by
# extending the columns.

set out build/layout
file mkdir $out
cd $out
# a stale .mag of the same name would be loaded and drawn over
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
drc off


# ---- geometry helpers (um)
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y} { crect m1 $x $y 0.32 0.32; crect m2 $x $y 0.32 0.32; crect via1 $x $y 0.26 0.26 }
proc via2 {x y} { crect m2 $x $y 0.38 0.38; crect m3 $x $y 0.40 0.40; crect via2 $x $y 0.28 0.28 }
proc via3 {x y} { crect m3 $x $y 0.50 0.50; crect m4 $x $y 0.40 0.40; crect via3 $x $y 0.32 0.32 }
proc via4 {x y} { crect m4 $x $y 1.20 1.20; crect m5 $x $y 1.60 1.60; crect via4 $x $y 1.18 1.18 }

# ---- kit devices, one generated cell per size
array set gen_cache {}
proc device {gen params x y {orient {}}} {
    global gen_cache current
    set key "$gen $params"
    if {![info exists gen_cache($key)]} {
        load gen_scratch
        box 0 0 0 0
        eval [list magic::gencell sky130::$gen gen_tmp] $params
        select cell gen_tmp
        set gen_cache($key) [instance list celldef]
        delete
        load $current
    }
    box [um $x] [um $y] [um $x] [um $y]
    eval getcell $gen_cache($key) $orient child 0 0
}

proc open_cell {name} {
    global current
    set current $name
    load $name
}

# ---- layout grid
set track_pitch  1.4
set track_width  0.5
set column_pitch 1.6
set column_width 0.6
set device_gap   1.5

# integ1's nets, one metal4 column each, left to right. The virtual grounds and top plates come
# first, so their tracks end before the others, each P and N pair placed mirror-wise between
# quiet columns; the inputs come last.
set integ1_nets {VCMI VGP TSP VSSA TSN VGN VCMO VDDA OUTP VDDT OUTN VBP BSP VBPX BSN PD VCMFB EN8
    EN8B P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB BIT BITB VREFP VREFN VDDD VSSD VINP VINN}

# Track order in a channel: the charge-summing nets away from the switched inputs, with a
# supply track between them. A 12 fF run of VINN beside TSN moved int1 by 0.5 mV when the input
# stepped in p2.
proc track_rank {net} {
    if {$net in {VGP VGN TSP TSN INP INN}} { return 0 }
    if {$net in {VSSA VDDA VDDT VCMI VCMO}} { return 1 }
    if {$net in {VINP VINN}} { return 3 }
    return 2
}

proc channel_order {nets reverse} {
    set ranked {}
    foreach net $nets { lappend ranked [list [track_rank $net] $net] }
    set ranked [lsort -integer -index 0 $ranked]
    set ranks {}
    set out {}
    foreach r $ranked { lappend ranks [lindex $r 0]; lappend out [lindex $r 1] }
    # shield: a VSSA track where quiet and busy nets would otherwise meet
    if {0 in $ranks && ([lsearch -exact $ranks 2] >= 0 || 3 in $ranks) && !(1 in $ranks)} {
        set cut [lsearch -exact $ranks 2]
        if {$cut < 0} { set cut [lsearch -exact $ranks 3] }
        set out [linsert $out $cut VSSA]
    }
    # and one in front of the switched inputs
    set first [lsearch -exact $out VINP]
    if {$first < 0} { set first [lsearch -exact $out VINN] }
    if {$first > 0 && [lindex $out [expr {$first - 1}]] ni {VSSA VDDA}} {
        set out [linsert $out $first VSSA]
    }
    if {$reverse} { set out [lreverse $out] }
    return $out
}

# ---- one device of a row: extents and terminal leads
# Specs:  m TYPE W L G S D B  |  r W L A B BODY  |  s W L NX A B BODY  |  c W L TOP BOTTOM
# Returns {half_width below above leads}; leads are {dx dy net up|down}, from the device origin.
proc device_shape {spec} {
    set kind [lindex $spec 0]
    switch $kind {
        m {
            lassign $spec kind type w l g s d b
            set p [string match p* $type]
            # generator offsets: gate pad and guard ring sit further out on a PMOS
            set pad [expr {$p ? 0.205 : 0.16}]
            set edge [expr {$p ? 1.095 : 0.995}]
            set half [expr {$l / 2.0 + ($p ? 0.98 : 0.925)}]
            set sd [expr {$l / 2.0 + 0.185}]
            set ring [expr {$l / 2.0 + 0.715}]
            set leads [list [list 0 [expr {$w / 2.0 + $pad + 0.16}] $g up] \
                [list [expr {-$sd}] [expr {-$w / 2.0 + 0.16}] $s down] \
                [list $sd [expr {-$w / 2.0 + 0.16}] $d down] \
                [list [expr {-$ring}] [expr {-$w / 2.0 + 0.16}] $b down]]
            return [list $half [expr {$w / 2.0 + $edge}] [expr {$w / 2.0 + $edge}] $leads]
        }
        r {
            lassign $spec kind w l a bb body
            set end [expr {$l / 2.0 + 1.0}]
            set leads [list [list 0 $end $a up] [list 0 [expr {-$end}] $bb down] \
                [list [expr {-($w / 2.0 + 0.5625)}] [expr {-$end}] $body down]]
            set ext [expr {$l / 2.0 + 2.855}]
            return [list [expr {$w / 2.0 + 0.775}] $ext $ext $leads]
        }
        s {
            lassign $spec kind w l nx a bb body
            set yt [expr {-($l / 2.0 - 1.1)}]
            set leads [list [list -2.075 $yt $a down] [list 2.075 $yt $bb down] \
                [list -2.815 $yt $body down]]
            set ext [expr {$l / 2.0 + 0.775}]
            return [list 3.025 $ext $ext $leads]
        }
        c {
            lassign $spec kind w l top bottom
            set leads [list [list -0.73 [expr {$l / 2.0 + 1.75}] $top up] \
                [list -0.73 [expr {-($l / 2.0 + 0.5)}] $bottom down]]
            return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.75}] [expr {$l / 2.0 + 2.1}] $leads]
        }
    }
}

# draw a device at its origin, with the landing of each lead
proc device_draw {spec x y} {
    set kind [lindex $spec 0]
    switch $kind {
        m {
            lassign $spec kind type w l g s d b
            set p [string match p* $type]
            device sky130_fd_pr__$type [list w $w l $l nf 1 m 1] $x $y
            set pad [expr {$p ? 0.205 : 0.16}]
            set gh [expr {max(0.16, $l / 2.0 - 0.02)}]
            set y0 [expr {$y + $w / 2.0 + $pad}]
            rect m1 [expr {$x - $gh}] $y0 [expr {$x + $gh}] [expr {$y0 + 0.32}]
            via1 $x [expr {$y0 + 0.16}]
            # the generator's lower gate pad alone is under the metal1 minimum area
            set y1 [expr {$y - $w / 2.0 - $pad}]
            rect m1 [expr {$x - $gh}] [expr {$y1 - 0.32}] [expr {$x + $gh}] $y1
            set sd [expr {$l / 2.0 + 0.185}]
            set yb [expr {$y - $w / 2.0 + 0.16}]
            via1 [expr {$x - $sd}] $yb
            via1 [expr {$x + $sd}] $yb
            # body: contacts on the left side of the generator's guard ring
            set ring [expr {$x - $l / 2.0 - 0.715}]
            rect m1 [expr {$ring - 0.16}] [expr {$y - $w / 2.0}] [expr {$ring + 0.16}] [expr {$y - $w / 2.0 + 0.6}]
            rect mcon [expr {$ring - 0.085}] [expr {$y - $w / 2.0 + 0.05}] [expr {$ring + 0.085}] [expr {$y - $w / 2.0 + 0.55}]
            via1 $ring $yb
        }
        r {
            lassign $spec kind w l a bb body
            if {$w < 0.5} {
                device sky130_fd_pr__res_high_po_0p35 [list w $w l $l] $x $y
            } else {
                device sky130_fd_pr__res_high_po_0p69 [list w $w l $l wmin $w wmax $w] $x $y
            }
            set end [expr {$l / 2.0 + 1.0}]
            via1 $x [expr {$y + $end}]
            via1 $x [expr {$y - $end}]
            set ring [expr {$x - $w / 2.0 - 0.5625}]
            rect m1 [expr {$ring - 0.16}] [expr {$y - $end - 0.3}] [expr {$ring + 0.16}] [expr {$y - $end + 0.3}]
            rect mcon [expr {$ring - 0.085}] [expr {$y - $end - 0.25}] [expr {$ring + 0.085}] [expr {$y - $end + 0.25}]
            via1 $ring [expr {$y - $end}]
        }
        s {
            lassign $spec kind w l nx a bb body
            device sky130_fd_pr__res_high_po_0p35 [list w $w l $l nx $nx snake 1] $x $y
            # both ends at the bottom of the snake
            set yt [expr {$y - $l / 2.0 + 1.1}]
            foreach dx {-2.075 2.075} {
                rect m1 [expr {$x + $dx - 0.175}] [expr {$yt - 0.7}] [expr {$x + $dx + 0.175}] [expr {$yt + 0.7}]
                rect mcon [expr {$x + $dx - 0.085}] [expr {$yt - 0.6}] [expr {$x + $dx + 0.085}] [expr {$yt + 0.6}]
                via1 [expr {$x + $dx}] $yt
            }
            rect m1 [expr {$x - 2.975}] [expr {$yt - 0.3}] [expr {$x - 2.655}] [expr {$yt + 0.3}]
            rect mcon [expr {$x - 2.9}] [expr {$yt - 0.25}] [expr {$x - 2.73}] [expr {$yt + 0.25}]
            via1 [expr {$x - 2.815}] $yt
        }
        c {
            lassign $spec kind w l top bottom
            device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] $x $y
            set xc [expr {$x - 0.73}]
            rect m3 [expr {$xc - 0.3}] [expr {$y - $l / 2.0 - 0.75}] [expr {$xc + 0.3}] [expr {$y - $l / 2.0}]
            via2 $xc [expr {$y - $l / 2.0 - 0.5}]
            # top plate up on metal4: its metal3 landing keeps 1.2 um from the bottom plate
            rect m4 [expr {$xc - 0.25}] [expr {$y + $l / 2.0 - 0.4}] [expr {$xc + 0.25}] [expr {$y + $l / 2.0 + 2.0}]
            via3 $xc [expr {$y + $l / 2.0 + 1.75}]
            via2 $xc [expr {$y + $l / 2.0 + 1.75}]
        }
    }
}

# ---- a block of device rows, listed top to bottom, with its channels
# Tracks go to tracks(CELL) as {net y x_left}; the columns are drawn later by finish_cell.
proc rows_cell {name rows} {
    global tracks device_gap track_pitch track_width right_edge
    open_cell $name
    set tracks($name) {}

    # place the rows: x from the left, bottoms aligned
    set placed {}
    set right 0
    foreach row $rows {
        set x 0
        set below 0
        set above 0
        set items {}
        foreach spec $row {
            if {[lindex $spec 0] eq "gap"} { set x [expr {$x + [lindex $spec 1]}]; continue }
            lassign [device_shape $spec] half lo hi leads
            set x [expr {$x + $half}]
            lappend items [list $spec $x $lo $leads]
            set x [expr {$x + $half + $device_gap}]
            set above [expr {max($above, $lo + $hi)}]
        }
        set right [expr {max($right, $x)}]
        lappend placed [list $items $above]
    }
    set right_edge($name) $right

    # channel nets: leads falling from the row above, then leads rising from the row below
    set y 0.0
    set nrows [llength $placed]
    set down_prev {}
    for {set k 0} {$k <= $nrows} {incr k} {
        set up_nets {}
        set down_nets {}
        if {$k < $nrows} {
            foreach it [lindex $placed $k 0] {
                foreach ld [lindex $it 3] {
                    set net [lindex $ld 2]
                    if {[lindex $ld 3] eq "up"} {
                        if {$net ni $up_nets} { lappend up_nets $net }
                    } else {
                        if {$net ni $down_nets} { lappend down_nets $net }
                    }
                }
            }
        }
        set channel {}
        foreach net [channel_order $down_prev 0] { set y [expr {$y - $track_pitch}]; lappend channel [list $net $y down] }
        foreach net [channel_order $up_nets 1] { set y [expr {$y - $track_pitch}]; lappend channel [list $net $y up] }
        set y [expr {$y - 1.0}]
        set chan($k) $channel
        if {$k < $nrows} {
            set top($k) $y
            set y [expr {$y - [lindex $placed $k 1] - 1.0}]
            set down_prev $down_nets
        }
    }

    # devices, leads and tracks
    array set xmin {}
    for {set k 0} {$k < $nrows} {incr k} {
        set base [expr {$top($k) - [lindex $placed $k 1]}]
        foreach it [lindex $placed $k 0] {
            lassign $it spec x lo leads
            set yc [expr {$base + $lo}]
            device_draw $spec $x $yc
            foreach ld $leads {
                lassign $ld dx dy net dir
                if {$dir eq "up"} {
                    set c $k
                } else {
                    set c [expr {$k + 1}]
                }
                set ty {}
                foreach t $chan($c) {
                    if {[lindex $t 0] eq $net && [lindex $t 2] eq $dir} { set ty [lindex $t 1] }
                }
                set lx [expr {$x + $dx}]
                set ly [expr {$yc + $dy}]
                rect m2 [expr {$lx - 0.16}] [expr {min($ly, $ty)}] [expr {$lx + 0.16}] [expr {max($ly, $ty)}]
                via2 $lx $ty
                set key "$c $net $dir"
                if {![info exists xmin($key)] || $lx < $xmin($key)} { set xmin($key) $lx }
            }
        }
    }
    for {set c 0} {$c <= $nrows} {incr c} {
        set left 1e9
        foreach t $chan($c) {
            set key "$c [lindex $t 0] [lindex $t 2]"
            if {[info exists xmin($key)]} { set left [expr {min($left, $xmin($key))}] }
        }
        foreach t $chan($c) {
            lassign $t net ty dir
            set key "$c $net $dir"
            # a shield track with no lead spans the whole channel
            set x0 [expr {[info exists xmin($key)] ? $xmin($key) : $left}]
            lappend tracks($name) [list $net $ty [expr {$x0 - 0.3}]]
        }
    }
}

# ---- columns: every track runs right to its net's metal4 column
# ports: {PORT NET ...} maps the cell's ports to integ1's nets; other nets get local columns.
proc finish_cell {name ports local_x} {
    global tracks integ1_nets column_pitch column_width track_width bus_x segments
    open_cell $name
    array set map $ports
    set local {}
    array set lo {}
    array set hi {}
    foreach t $tracks($name) {
        lassign $t net y x0
        if {[info exists map($net)]} {
            set x [expr {$bus_x + [lsearch $integ1_nets $map($net)] * $column_pitch}]
        } else {
            if {$net ni $local} { lappend local $net }
            set x [expr {$local_x + [lsearch $local $net] * $column_pitch}]
        }
        rect m3 $x0 [expr {$y - $track_width / 2.0}] $x [expr {$y + $track_width / 2.0}]
        via3 $x $y
        if {![info exists lo($net)]} { set lo($net) $y; set hi($net) $y; set cx($net) $x }
        set lo($net) [expr {min($lo($net), $y)}]
        set hi($net) [expr {max($hi($net), $y)}]
    }
    # ports with no device in this block still get a labelled piece of column
    foreach {port net} $ports {
        if {![info exists lo($port)]} {
            set lo($port) -2.0
            set hi($port) 0.0
            set cx($port) [expr {$bus_x + [lsearch $integ1_nets $net] * $column_pitch}]
        }
    }
    set index 1
    foreach {port net} $ports {
        set x $cx($port)
        rect m4 [expr {$x - $column_width / 2.0}] [expr {$lo($port) - 0.3}] [expr {$x + $column_width / 2.0}] [expr {$hi($port) + 0.3}]
        box [um [expr {$x - 0.1}]] [um [expr {$hi($port) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$hi($port) + 0.1}]]
        label $port center metal4
        port make $index
        incr index
        lappend segments($net) [list $name $lo($port) $hi($port)]
    }
    foreach net $local {
        set x $cx($net)
        rect m4 [expr {$x - $column_width / 2.0}] [expr {$lo($net) - 0.3}] [expr {$x + $column_width / 2.0}] [expr {$hi($net) + 0.3}]
    }
    return [llength $local]
}

# ======================================================================
# int1_caps  Cs1 and Ci1 as one common-centroid array of 250 fF units
# ======================================================================
# Core 5 x 8 (P: Ci1 of VGP, N: Ci1 of VGN, s: Cs1 P side, S: Cs1 N side), every kind centred,
# inside a ring of dummies whose plates are shorted and tied to an output.
set unit 11.03
set unit_pitch_x 14.5
set unit_pitch_y 20.0
set caps_core {
    {P N P N N P N P}
    {P N s S S s N P}
    {N P N P P N P N}
    {P N S s s S N P}
    {P N P N N P N P}
}
array set unit_top    {P VGP N VGN s TSP S TSN}
array set unit_bottom {P OUTN N OUTP s BSP S BSN}
# metal5 column offsets from a unit's origin, one per top-plate net
array set top_offset  {VGP -4.8 TSP -1.6 TSN 1.6 VGN 4.8}
# channel tracks under each row: the outputs kept apart, 1.5 um pitch (a 0.5 um gap coupled
# OUTP to OUTN by 160 fF across the array)
set bottom_nets {OUTP BSP BSN OUTN}
set bottom_pitch 1.5

proc caps_cell {} {
    global unit unit_pitch_x unit_pitch_y caps_core unit_top unit_bottom top_offset bottom_nets bottom_pitch
    global tracks right_edge track_width
    open_cell int1_caps
    set tracks(int1_caps) {}
    set rows [expr {[llength $caps_core] + 2}]
    set cols [expr {[llength [lindex $caps_core 0]] + 2}]
    set xr [expr {($cols - 1) * $unit_pitch_x + 8.45}]
    set used {}
    for {set r 0} {$r < $rows} {incr r} {
        set uy [expr {-$r * $unit_pitch_y}]
        array unset left
        for {set c 0} {$c < $cols} {incr c} {
            set ux [expr {$c * $unit_pitch_x}]
            if {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1} {
                set kind D
            } else {
                set kind [lindex $caps_core [expr {$r - 1}] [expr {$c - 1}]]
            }
            # odd columns mirrored, so that VGP and VGN pass as often over the bottom-plate strips
            set sx [expr {$c % 2 ? -1 : 1}]
            device sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit] $ux $uy [expr {$sx < 0 ? "h" : ""}]
            if {$kind eq "D"} {
                # dummy: top plate shorted to the bottom-plate strip
                rect m4 [expr {$ux + $sx * 4.4}] [expr {$uy - 2.0}] [expr {$ux + $sx * 6.1}] [expr {$uy + 2.0}]
                set bottom [expr {($r + $c) % 2 ? "OUTN" : "OUTP"}]
            } else {
                set top $unit_top($kind)
                set bottom $unit_bottom($kind)
                set tx [expr {$ux + $sx * $top_offset($top)}]
                rect m4 [expr {$tx - 0.6}] [expr {$uy + 5.0}] [expr {$tx + 0.6}] [expr {$uy + 7.3}]
                via4 $tx [expr {$uy + 6.6}]
                if {"$c $top" ni $used} { lappend used "$c $top" }
            }
            # bottom plate down to its channel track
            set k [lsearch $bottom_nets $bottom]
            set ty [expr {$uy - 5.715 - 0.8 - $k * $bottom_pitch}]
            set bx [expr {$ux - $sx * 0.73}]
            rect m3 [expr {$bx - 0.3}] $ty [expr {$bx + 0.3}] [expr {$uy - 5.5}]
            via3 $bx $ty
            if {![info exists left($bottom)]} { set left($bottom) [expr {$bx - 0.6}] }
        }
        # channel tracks of the row, metal4 from the first unit on, then metal3 to the columns
        foreach net $bottom_nets k {0 1 2 3} {
            if {![info exists left($net)]} continue
            set ty [expr {$uy - 5.715 - 0.8 - $k * $bottom_pitch}]
            rect m4 $left($net) [expr {$ty - $track_width / 2.0}] $xr [expr {$ty + $track_width / 2.0}]
            via3 [expr {$xr - 0.3}] $ty
            lappend tracks(int1_caps) [list $net $ty [expr {$xr - 0.5}]]
        }
    }
    # top-plate columns on metal5, dropped to metal3 lines under the array
    set ybottom [expr {-($rows - 1) * $unit_pitch_y - 5.715 - 1.0 - 4 * $bottom_pitch}]
    set k 0
    foreach net {VGP TSP TSN VGN} {
        set ly [expr {$ybottom - 1.5 - $k * 2.0}]
        set xl 1e9
        foreach cu $used {
            lassign $cu c n
            if {$n ne $net} continue
            set tx [expr {$c * $unit_pitch_x + ($c % 2 ? -1 : 1) * $top_offset($net)}]
            rect m5 [expr {$tx - 0.8}] [expr {$ly - 0.8}] [expr {$tx + 0.8}] 7.3
            via4 $tx $ly
            via3 $tx $ly
            set xl [expr {min($xl, $tx - 0.6)}]
        }
        lappend tracks(int1_caps) [list $net $ly $xl]
        incr k
    }
    set right_edge(int1_caps) [expr {$xr + 1.0}]
}

# ======================================================================
# int1_sw  sampling, top-plate and reset switches
# ======================================================================
# input transmission-gate sizes (NMOS W, PMOS W and L)
set sw_in_nw 8
set sw_in_pw 16
set sw_in_pl 0.35

proc sw_cell {} {
    global sw_in_nw sw_in_pw sw_in_pl
    set n nfet_01v8_lvt
    rows_cell int1_sw [list \
        [list \
            [list m pfet_01v8_lvt $sw_in_pw $sw_in_pl P1DB BSP VINP VDDA] \
            [list m pfet_01v8 4 0.15 RSTB OUTP VCMO VDDA] \
            [list m pfet_01v8 4 0.15 RSTB OUTN VCMO VDDA] \
            [list m pfet_01v8_lvt $sw_in_pw $sw_in_pl P1DB BSN VINN VDDA]] \
        [list \
            [list m $n 8 0.15 P1 TSP VCMI VSSA] \
            [list m $n 3 0.15 P2 TSP VGP VSSA] \
            [list m $n $sw_in_nw 0.15 P1D BSP VINP VSSA] \
            [list m $n 2 0.15 RST VGP VCMI VSSA] \
            [list m $n 2 0.15 RST OUTP VCMO VSSA] \
            [list m $n 2 0.15 RST OUTN VCMO VSSA] \
            [list m $n 2 0.15 RST VGN VCMI VSSA] \
            [list m $n $sw_in_nw 0.15 P1D BSN VINN VSSA] \
            [list m $n 3 0.15 P2 TSN VGN VSSA] \
            [list m $n 8 0.15 P1 TSN VCMI VSSA]]]
}

# ======================================================================
# refsw  reference switches and their gate logic
# ======================================================================
proc refsw_cell {} {
    set p pfet_01v8
    set n nfet_01v8
    rows_cell refsw [list \
        [list \
            [list m $p 16 0.15 GPU VREFP BSP VDDA] \
            [list m $p 2 0.15 BIT VDDD GPU VDDD] \
            [list m $p 2 0.15 P2D VDDD GPU VDDD] \
            [list m $p 4 0.15 BIT VDDD MPD VDDD] \
            [list m $p 4 0.15 P2DB MPD GPD VDDD] \
            [list m $p 4 0.15 P2DB MND GND_N VDDD] \
            [list m $p 4 0.15 BITB VDDD MND VDDD] \
            [list m $p 2 0.15 P2D VDDD GNU VDDD] \
            [list m $p 2 0.15 BITB VDDD GNU VDDD] \
            [list m $p 16 0.15 GNU VREFP BSN VDDA]] \
        [list \
            [list m $n 6 0.15 GPD VREFN BSP VSSA] \
            [list m $n 2 0.15 BIT NPU GPU VSSA] \
            [list m $n 2 0.15 P2D VSSD NPU VSSA] \
            [list m $n 1 0.15 BIT VSSD GPD VSSA] \
            [list m $n 1 0.15 P2DB VSSD GPD VSSA] \
            [list m $n 1 0.15 P2DB VSSD GND_N VSSA] \
            [list m $n 1 0.15 BITB VSSD GND_N VSSA] \
            [list m $n 2 0.15 P2D VSSD NNU VSSA] \
            [list m $n 2 0.15 BITB NNU GNU VSSA] \
            [list m $n 6 0.15 GND_N VREFN BSN VSSA]]]
}

# ======================================================================
# cmfb  switched-capacitor common-mode loop
# ======================================================================
proc cmfb_cell {} {
    set p pfet_01v8
    set n nfet_01v8
    rows_cell cmfb [list \
        [list \
            [list c 6.0 6.0 VCMFB OUTP] \
            [list c 6.0 6.0 BP AP] \
            [list c 6.0 6.0 BN AN] \
            [list c 6.0 6.0 VCMFB OUTN]] \
        [list \
            [list m $p 1 0.15 P1B AP VCMO VDDA] \
            [list m $p 1 0.15 P1B BP VBREF VDDA] \
            [list m $p 1 0.15 P2B AP OUTP VDDA] \
            [list m $p 1 0.15 P2B BP VCMFB VDDA] \
            [list m $p 2 0.15 RSTB VCMFB VBREF VDDA] \
            [list m $p 1 0.15 P2B BN VCMFB VDDA] \
            [list m $p 1 0.15 P2B AN OUTN VDDA] \
            [list m $p 1 0.15 P1B BN VBREF VDDA] \
            [list m $p 1 0.15 P1B AN VCMO VDDA]] \
        [list \
            [list m $n 0.5 0.15 P1 AP VCMO VSSA] \
            [list m $n 0.5 0.15 P1 BP VBREF VSSA] \
            [list m $n 0.5 0.15 P2 AP OUTP VSSA] \
            [list m $n 0.5 0.15 P2 BP VCMFB VSSA] \
            [list m $n 1 0.15 RST VCMFB VBREF VSSA] \
            [list m $n 0.5 0.15 P2 BN VCMFB VSSA] \
            [list m $n 0.5 0.15 P2 AN OUTN VSSA] \
            [list m $n 0.5 0.15 P1 BN VBREF VSSA] \
            [list m $n 0.5 0.15 P1 AN VCMO VSSA]]]
}

# ======================================================================
# ota  two-stage Miller OTA
# ======================================================================
proc ota_cell {} {
    set p pfet_01v8
    set pl pfet_01v8_lvt
    set n nfet_01v8
    set nl nfet_01v8_lvt

    # tail: 4 segments of VBP in the middle of 28 of VBPX
    set tail {}
    for {set i 0} {$i < 32} {incr i} {
        set g [expr {$i >= 14 && $i < 18 ? "VBP" : "VBPX"}]
        lappend tail [list m $p 2 1 $g VDDT TAIL VDDT]
    }
    # input pair: ABBA fingers between dummies tied to the tail
    set pair [list [list m $pl 15 0.7 TAIL TAIL TAIL TAIL]]
    foreach side {A B B A A B B A A B B A A B B A A B B A} {
        if {$side eq "A"} {
            lappend pair [list m $pl 15 0.7 INP TAIL S1P TAIL]
        } else {
            lappend pair [list m $pl 15 0.7 INN TAIL S1N TAIL]
        }
    }
    lappend pair [list m $pl 15 0.7 TAIL TAIL TAIL TAIL]
    # output loads: OUTP and OUTN alternate, the VCMFB segments in the middle of each row
    set loads {}
    foreach half {0 1} {
        set row {}
        for {set i 0} {$i < 32} {incr i} {
            set out [expr {$i % 2 ? "OUTN" : "OUTP"}]
            set g [expr {$i >= 14 && $i < 18 ? "VCMFB" : "VCMFBX"}]
            lappend row [list m $p 2 1 $g VDDA $out VDDA]
        }
        lappend loads $row
    }
    set misc [list \
        [list m $pl 8 0.35 LP ZP ZMP VDDA] \
        [list m $p 2 0.5 LP VCMFBX VCMFB VDDA] \
        [list m $p 1 0.15 LPB VDDA VCMFBX VDDA] \
        [list m $pl 8 0.35 LP ZN ZMN VDDA]]
    set nmos [list \
        [list m $n 64 1 S1P VSSA OUTP VSSA] \
        [list m $n 32 1 CMR VSSA S1P VSSA] \
        [list m $n 1 0.15 PD VSSA S1P VSSA] \
        [list m $nl 8 0.15 LPB ZP ZMP VSSA] \
        [list m $n 2 0.5 LPB VCMFBX VCMFB VSSA] \
        [list m $nl 8 0.15 LPB ZN ZMN VSSA] \
        [list m $n 1 0.15 PD VSSA S1N VSSA] \
        [list m $n 32 1 CMR VSSA S1N VSSA] \
        [list m $n 64 1 S1N VSSA OUTN VSSA]]
    set passive [list \
        [list s 0.35 49.585 6 S1P CMR VSSA] \
        [list c 6.9 6.9 S1P CMR] \
        [list r 1 1 ZMP S1P VSSA] \
        [list r 1 12 ZP ZMP VSSA] \
        [list r 1 12 ZN ZMN VSSA] \
        [list r 1 1 ZMN S1N VSSA] \
        [list c 6.9 6.9 S1N CMR] \
        [list s 0.35 49.585 6 CMR S1N VSSA]]
    set miller [list \
        [list c 26.3 26.3 ZP OUTP] \
        [list c 26.3 26.3 ZN OUTN]]
    rows_cell ota [list $tail $pair [lindex $loads 0] [lindex $loads 1] $misc $nmos $passive $miller]
}

# ======================================================================
# build the leaves, then the columns, then integ1
# ======================================================================
caps_cell
sw_cell
refsw_cell
cmfb_cell
ota_cell

set widest 0
foreach c {int1_caps int1_sw refsw cmfb ota} { set widest [expr {max($widest, $right_edge($c))}] }
set local_x [expr {$widest + 2.0}]
set bus_x [expr {$local_x + 12 * $column_pitch + 2.0}]

array set segments {}
finish_cell int1_caps {TSP TSP BSP BSP TSN TSN BSN BSN VGP VGP VGN VGN OUTP OUTP OUTN OUTN} $local_x
finish_cell int1_sw {VINP VINP VINN VINN TSP TSP TSN TSN BSP BSP BSN BSN VGP VGP VGN VGN OUTP OUTP
    OUTN OUTN VCMI VCMI VCMO VCMO P1 P1 P1B P1B P1D P1D P1DB P1DB P2 P2 P2B P2B RST RST RSTB RSTB
    VDDA VDDA VSSA VSSA} $local_x
finish_cell refsw {BSP BSP BSN BSN VREFP VREFP VREFN VREFN BIT BIT BITB BITB P2D P2D P2DB P2DB
    VDDA VDDA VDDD VDDD VSSD VSSD VSSA VSSA} $local_x
finish_cell cmfb {OUTP OUTP OUTN OUTN VCMFB VCMFB VCMO VCMO VBREF VBP P1 P1 P1B P1B P2 P2 P2B P2B
    RST RST RSTB RSTB VDDA VDDA VSSA VSSA} $local_x
finish_cell ota {INP VGP INN VGN OUTP OUTP OUTN OUTN VCMFB VCMFB VBP VBP VBPX VBPX LP EN8B LPB EN8
    PD PD VDDA VDDA VDDT VDDT VSSA VSSA} $local_x

# ---- integ1: leaves stacked top to bottom, columns joined
open_cell integ1
set y 0.0
array set offset {}
foreach c {refsw int1_sw int1_caps cmfb ota} {
    select top cell
    load $c
    select top cell
    set bb [box values]
    load integ1
    # box values are in internal units of 5 nm
    set height [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]
    set top_y [expr {[lindex $bb 3] * 0.005}]
    set offset($c) [expr {$y - $top_y}]
    box [um 0] [um $offset($c)] [um 0] [um $offset($c)]
    getcell $c child 0 0
    set y [expr {$y - $height - 6.0}]
}

set integ1_ports {VINP VINN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBPX EN8 EN8B P1 P1B P1D P1DB
    P2 P2B P2D P2DB RST RSTB BIT BITB PD VDDA VDDT VSSA VDDD VSSD}
foreach net $integ1_nets {
    set lo 1e9
    set hi -1e9
    foreach s $segments($net) {
        lassign $s c a b
        set lo [expr {min($lo, $a + $offset($c))}]
        set hi [expr {max($hi, $b + $offset($c))}]
    }
    set x [expr {$bus_x + [lsearch $integ1_nets $net] * $column_pitch}]
    rect m4 [expr {$x - $column_width / 2.0}] [expr {$lo - 0.3}] [expr {$x + $column_width / 2.0}] [expr {$hi + 0.3}]
    set index [lsearch $integ1_ports $net]
    if {$index >= 0} {
        box [um [expr {$x - 0.1}]] [um [expr {$hi - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$hi + 0.1}]]
        label $net center metal4
        port make [expr {$index + 1}]
    }
}

# ---- write
foreach c {int1_caps int1_sw refsw cmfb ota integ1} {
    load $c
    save $c
}
foreach key [array names gen_cache] {
    load $gen_cache($key)
    save $gen_cache($key)
}
load integ1
gds write integ1.gds
quit -noprompt
