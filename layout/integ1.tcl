# ----------------------------------------------------------------------
# integ1.tcl  first integrator, P and N halves mirrored
# ----------------------------------------------------------------------
# make layout (Magic in batch, from the project root)
# x = 0 is the centre line: the P half (VGP, TSP, BSP, OUTN) left, its mirror image right.

set out build/layout
file mkdir $out
cd $out
# a stale .mag of the same name would be loaded and drawn over
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
drc off

# ---- geometry (um)
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc vwire {layer x y1 y2 {w 0.5}} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
proc hwire {layer y x1 x2 {w 0.5}} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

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
proc open_cell {name} { global current; set current $name; load $name }

# ---- P/N twins: the mirror image of a P-half net is its N twin
array set twin {VGP VGN TSP TSN BSP BSN OUTN OUTP INP INN S1N S1P ZN ZP ZMN ZMP R2M R1M AN AP BN BP
    VINP VINN BIT BITB GPU GNU GPD GND_N NPU NNU MPD MND NPZ NNZ MPZ MNZ}
foreach {a b} [array get twin] { set twin($b) $a }
proc swap {net} { global twin; expr {[info exists twin($net)] ? $twin($net) : $net} }
proc mirror {specs} {
    set out {}
    foreach s [lreverse $specs] { set t {}; foreach w $s { lappend t [swap $w] }; lappend out $t }
    return $out
}
proc sym {left {centre {}}} { concat $left $centre [mirror $left] }

# Lanes: x of a net's vertical wire on the left; the right one mirrors its twin's. Array nets
# next to int1_caps, then the OTA's, then the ring; the pairs under the OTA and above the array.
set lanes {BSP -73.5 BSN -74.9 OUTP -76.3 OUTN -77.7 VBP -79.1 P1DB -79.1 VBPX -80.3 P1D -80.3
    EN8B -81.5 VCMI -81.5 EN8 -82.7 VINP -82.7 PD -83.9 VDDT -85.1 P1B -86.3 P2B -87.5 VCMO -88.7
    RSTB -89.9 RST -91.1 P2 -92.3 P1 -93.5 VDDA -95.1 VSSA -97.1}
array set lane_l $lanes
proc lane {net side} {
    global lane_l
    if {$side < 0} { return $lane_l($net) }
    return [expr {-$lane_l([swap $net])}]
}
set wide {VDDA VSSA}

# ---- devices. Specs: m TYPE W L G S D B | r W L A B BODY | s W L NX A B BODY | c W L TOP BOTTOM
# shape: {half_width below above leads}, leads {dx dy net up|down} of an upright device
proc shape {spec} {
    switch [lindex $spec 0] {
        m {
            lassign $spec k type w l g s d b
            set p [string match p* $type]
            set e [expr {$w / 2.0 + ($p ? 1.095 : 0.995)}]
            set sd [expr {$l / 2.0 + 0.185}]
            set yb [expr {0.16 - $w / 2.0}]
            return [list [expr {$l / 2.0 + ($p ? 0.98 : 0.925)}] $e $e [list \
                [list 0 [expr {$w / 2.0 + ($p ? 0.365 : 0.32)}] $g up] [list [expr {-$sd}] $yb $s down] \
                [list $sd $yb $d down] [list [expr {-$l / 2.0 - 0.715}] $yb $b down]]]
        }
        r {
            lassign $spec k w l a bb body
            set e [expr {$l / 2.0 + 1.0}]
            set x [expr {$l / 2.0 + 2.855}]
            return [list [expr {$w / 2.0 + 0.775}] $x $x [list [list 0 $e $a up] \
                [list 0 [expr {-$e}] $bb down] [list [expr {-($w / 2.0 + 0.5625)}] [expr {-$e}] $body down]]]
        }
        s {
            lassign $spec k w l nx a bb body
            set yt [expr {1.1 - $l / 2.0}]
            set x [expr {$l / 2.0 + 0.775}]
            return [list 3.025 $x $x [list [list -2.075 $yt $a down] [list 2.075 $yt $bb down] \
                [list -2.815 $yt $body down]]]
        }
        c {
            lassign $spec k w l top bot
            return [list [expr {$w / 2.0 + 0.93}] [expr {$l / 2.0 + 0.75}] [expr {$l / 2.0 + 2.1}] \
                [list [list -0.73 [expr {$l / 2.0 + 1.75}] $top up] [list -0.73 [expr {-($l / 2.0 + 0.5)}] $bot down]]]
        }
    }
}

# draw a device centred at x y, turned over when sy = -1 (MOS only), with its lead landings
proc draw {spec x y sy} {
    switch [lindex $spec 0] {
        m {
            lassign $spec k type w l g s d b
            set p [string match p* $type]
            device sky130_fd_pr__$type [list w $w l $l nf 1 m 1] $x $y [expr {$sy < 0 ? "v" : ""}]
            set gh [expr {max(0.16, $l / 2.0 - 0.02)}]
            set y0 [expr {$w / 2.0 + ($p ? 0.205 : 0.16)}]
            rect m1 [expr {$x - $gh}] [expr {$y + $sy * $y0}] [expr {$x + $gh}] [expr {$y + $sy * ($y0 + 0.32)}]
            via1 $x [expr {$y + $sy * ($y0 + 0.16)}]
            # the generator's other gate pad alone is under the metal1 minimum area
            rect m1 [expr {$x - $gh}] [expr {$y - $sy * $y0}] [expr {$x + $gh}] [expr {$y - $sy * ($y0 + 0.32)}]
            set sd [expr {$l / 2.0 + 0.185}]
            set yb [expr {$y + $sy * (0.16 - $w / 2.0)}]
            foreach dx [list -$sd $sd] { via1 [expr {$x + $dx}] $yb }
            # body: contacts on the left side of the generator's guard ring
            set r [expr {$x - $l / 2.0 - 0.715}]
            rect m1 [expr {$r - 0.16}] [expr {$y - $sy * $w / 2.0}] [expr {$r + 0.16}] [expr {$y + $sy * (0.6 - $w / 2.0)}]
            rect mcon [expr {$r - 0.085}] [expr {$y + $sy * (0.05 - $w / 2.0)}] [expr {$r + 0.085}] [expr {$y + $sy * (0.55 - $w / 2.0)}]
            via1 $r $yb
        }
        r {
            lassign $spec k w l a bb body
            device sky130_fd_pr__res_high_po_0p69 [list w $w l $l wmin $w wmax $w] $x $y
            set e [expr {$l / 2.0 + 1.0}]
            via1 $x [expr {$y + $e}]
            via1 $x [expr {$y - $e}]
            set r [expr {$x - $w / 2.0 - 0.5625}]
            rect m1 [expr {$r - 0.16}] [expr {$y - $e - 0.3}] [expr {$r + 0.16}] [expr {$y - $e + 0.3}]
            rect mcon [expr {$r - 0.085}] [expr {$y - $e - 0.25}] [expr {$r + 0.085}] [expr {$y - $e + 0.25}]
            via1 $r [expr {$y - $e}]
        }
        s {
            lassign $spec k w l nx a bb body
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
            lassign $spec k w l top bot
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

# ---- a leaf: channels and rows in turn, from the top (y = 0) down
# A channel lists its metal3 tracks, top first; a P net and its N twin may share one y, each on
# its own half. A row {sy devices} is centred on x = 0: gates and the upper ends of passives go
# to the channel above, sources, drains and bodies below; sy = -1 turns the row over.
set pitch 1.4
proc track {cell c net x} {
    global tx
    if {[info exists tx($cell,$c,$net)]} { lassign $tx($cell,$c,$net) a b } else { lassign [list $x $x] a b }
    set tx($cell,$c,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

proc build {cell items} {
    global pitch ty bottom mims
    open_cell $cell
    lassign {0.0 -1 {}} y ch leads
    set mims($cell) {}
    foreach item $items {
        if {[lindex $item 0] in {1 -1}} {
            lassign $item sy specs
            lassign {0.0 0.0 {}} x h placed
            foreach s $specs {
                if {[lindex $s 0] eq "gap"} { set x [expr {$x + [lindex $s 1]}]; continue }
                lassign [shape $s] half lo hi ll
                lappend placed [list $s [expr {$x + $half}] $half $lo $hi $ll]
                set x [expr {$x + 2 * $half + 1.5}]
                set h [expr {max($h, $lo + $hi)}]
            }
            set x0 [expr {(1.5 - $x) / 2.0}]
            foreach it $placed {
                lassign $it s dx half lo hi ll
                set xc [expr {$x0 + $dx}]
                set yc [expr {$sy > 0 ? $y - $hi : $y - $h + $hi}]
                draw $s $xc $yc $sy
                if {[lindex $s 0] eq "c"} {
                    lappend mims($cell) [list [expr {$xc - $half}] [expr {$xc + $half}] [expr {$yc - $lo}] [expr {$yc + $hi}]]
                }
                foreach ld $ll {
                    lassign $ld dx dy net dir
                    set c [expr {($dir eq "up") == ($sy > 0) ? $ch : $ch + 1}]
                    lappend leads [list [expr {$xc + $dx}] [expr {$yc + $sy * $dy}] $net $c]
                }
            }
            set y [expr {$y - $h}]
        } else {
            incr ch
            set y [expr {$y - 1.0}]
            set k 0
            foreach slot $item {
                foreach net $slot { set ty($cell,$ch,$net) [expr {$y - $k * $pitch}] }
                incr k
            }
            set y [expr {$y - max(0, $k - 1) * $pitch - 1.0}]
        }
    }
    set bottom($cell) $y
    # metal2 from each lead to its net's track; leads of one net that meet share one via
    set seen {}
    foreach ld $leads {
        lassign $ld x yl net c
        if {![info exists ty($cell,$c,$net)]} { error "$cell: no track for $net in channel $c" }
        set yt $ty($cell,$c,$net)
        lassign [list [expr {min($yl, $yt)}] [expr {max($yl, $yt)}] 1] a b via
        foreach o $seen {
            lassign $o ox oa ob onet oyt
            if {abs($ox - $x) >= 0.6 || $a > $ob + 0.4 || $b < $oa - 0.4} continue
            if {$onet ne $net} {
                if {abs($ox - $x) < 0.5 && $a < $ob && $b > $oa} { error "$cell: leads of $net and $onet cross at x $x" }
            } elseif {$via && $oyt == $yt} { hwire m2 $yt $ox $x 0.38; set via 0 }
        }
        lappend seen [list $x $a $b $net $yt]
        vwire m2 $x $yl $yt 0.32
        if {$via} { via2 $x $yt }
        track $cell $c $net $x
    }
}

# a metal4 riser of NET at x through all its tracks in CELL, out to the edges in ends (exports)
proc riser {cell net x {ends {}}} {
    global ty exp mims risers
    set ys $ends
    foreach key [array names ty $cell,*,$net] {
        lassign [split $key ,] - c -
        lappend ys $ty($key)
        track $cell $c $net $x
        via3 $x $ty($key)
    }
    if {$ys eq ""} { error "$cell: no track of $net" }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    foreach m $mims($cell) {
        lassign $m a b c d
        if {$x > $a - 0.6 && $x < $b + 0.6 && $hi > $c && $lo < $d} { error "$cell: riser $net crosses a MIM" }
    }
    lappend risers($cell) [list $x $lo $hi]
    foreach y [concat $ys] { lappend exp($cell,$net) [list $x $y] }
}
# a ring net: a riser at its lane on each side (a P or N net on its own side only)
proc ring {cell net {name {}}} {
    global lane_l
    if {$name eq ""} { set name $net }
    foreach side {-1 1} {
        if {[swap $name] ne $name && [info exists lane_l($name)] != ($side < 0)} continue
        riser $cell $net [lane $name $side]
    }
}

# ports labelled on metal4 in the schematic's order: {name x y ...}
proc ports {pts} {
    set i 0
    foreach {p x y} $pts {
        box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        label $p center metal4
        port make [incr i]
    }
}

# tracks and risers drawn, then the ports
proc finish {cell names} {
    global tx ty exp risers
    open_cell $cell
    foreach key [array names tx $cell,*] {
        lassign [concat [split $key ,] $tx($key)] - c net a b
        foreach o [array names tx $cell,$c,*] {
            lassign [concat [split $o ,] $tx($o)] - - on oa ob
            if {$on ne $net && $ty($o) == $ty($key) && $oa < $b + 0.8 && $ob > $a - 0.8} { error "$cell: $key meets $o" }
        }
        hwire m3 $ty($key) [expr {$a - 0.3}] [expr {$b + 0.3}]
    }
    foreach r $risers($cell) { lassign $r x lo hi; vwire m4 $x $lo $hi 0.6 }
    foreach p $names {
        if {![info exists exp($cell,$p)]} { error "$cell: port $p not brought out" }
        lappend pts $p {*}[lindex $exp($cell,$p) 0]
    }
    ports $pts
}
# ---- a P/N twin pair of metal4 lines crossing at x = 0: the P net (a) at ya on the left and
# at yb on the right, the N net (b) mirrored; the crossing of b runs on metal3
proc twist {a b ya yb xl xr} {
    if {$xl < 0} { hwire m4 $ya $xl 0 }
    if {$xr > 0} { hwire m4 $yb 0 $xr }
    vwire m4 0 $ya $yb
    if {$xr > 0.8} { hwire m4 $yb [expr {-$xr}] -0.8; via3 -0.8 $yb }
    if {$xl < -0.8} { hwire m4 $ya 0.8 [expr {-$xl}]; via3 0.8 $ya }
    vwire m3 -0.8 [expr {$ya + 0.25}] [expr {$yb - 0.25}]
    hwire m3 $ya -1.05 1.05
}
# y of a twin line at x: the P net's line is ya on the left
proc line_y {net x ya yb} { expr {($net in {TSP BSP OUTN VGP}) == ($x < 0) ? $ya : $yb} }

# ======================================================================
# int1_caps  Cs1 and Ci1 as one common-centroid array of 250 fF units
# ======================================================================
# Core 5 x 8 (P: Ci1 of VGP, N: Ci1 of VGN, s: Cs1 P side, S: Cs1 N side), every kind centred
# and each unit's mirror image its twin, inside a ring of dummies tied to an output. Top plates
# rise to metal5 columns, to a line at the bottom edge (VG, to the OTA) or the top (TS);
# bottom plates drop to tracks under each row, out to lanes at each side and lines at the top.
# Each Cs1 unit sits between a VGP and a VGN unit: a bottom plate coupled more to its own
# virtual ground carries the last BIT into int1 (0.9 fF more read 0.068 % on int1_sampler).
set caps_core {{P N N P N P P N} {s N N S s P P S} {P N N P N P P N} {S P P s S N N s} {P N N P N P P N}}
proc caps_cell {} {
    global caps_core exp bottom
    open_cell int1_caps
    array set top {P VGP N VGN s TSP S TSN}
    array set bot {P OUTN N OUTP s BSP S BSN}
    array set off {VGP -4.8 TSP -1.6 TSN 1.6 VGN 4.8}
    array set slot {OUTN 0 BSP 1 BSN 2 OUTP 3}
    # top band (TS, BS, OUT twin lines) and the VG line pair at the bottom
    array set band {TSP {-2.2 -3.8} BSP {-5.4 -7.0} OUTN {-8.6 -10.2} VGP {-151.6 -150.0}}
    set ybot -153.5
    for {set r 0} {$r < 7} {incr r} {
        set uy [expr {-17.0 - 20.0 * $r}]
        for {set c 0} {$c < 10} {incr c} {
            set ux [expr {($c - 4.5) * 14.5}]
            set sx [expr {$c < 5 ? 1 : -1}]
            device sky130_fd_pr__cap_mim_m3_1 {w 11.03 l 11.03} $ux $uy [expr {$sx < 0 ? "h" : ""}]
            if {$r == 0 || $c == 0 || $r == 6 || $c == 9} {
                # dummy: top plate shorted to the bottom-plate strip
                rect m4 [expr {$ux + $sx * 4.4}] [expr {$uy - 2.0}] [expr {$ux + $sx * 6.1}] [expr {$uy + 2.0}]
                set bn [expr {($r + $c) % 2 ? "OUTP" : "OUTN"}]
            } else {
                set kind [lindex $caps_core [expr {$r - 1}] [expr {$c - 1}]]
                set tn $top($kind)
                set bn $bot($kind)
                set tx [expr {$ux + $off($tn)}]
                rect m4 [expr {$tx - 0.6}] [expr {$uy + 5.0}] [expr {$tx + 0.6}] [expr {$uy + 7.3}]
                via4 $tx [expr {$uy + 6.6}]
                set k "$tn $tx"
                if {![info exists col($k)]} { set col($k) [list [expr {$uy + 6.6}] [expr {$uy + 6.6}]] }
                set col($k) [list [expr {min([lindex $col($k) 0], $uy + 6.6)}] [lindex $col($k) 1]]
            }
            # bottom plate down to its track: the P half's order on the left, mirrored on the right
            set ty [expr {$uy - 6.515 - 1.5 * $slot([expr {$sx > 0 ? $bn : [swap $bn]}])}]
            set bx [expr {$ux - $sx * 0.73}]
            rect m3 [expr {$bx - 0.3}] $ty [expr {$bx + 0.3}] [expr {$uy - 5.5}]
            via3 $bx $ty
            set k "$bn [expr {-$sx}] $ty"
            if {![info exists inner($k)] || abs($bx) < abs($inner($k))} { set inner($k) $bx }
        }
    }
    # row tracks out to the lanes; lanes up to the top lines
    foreach k [array names inner] {
        lassign $k bn side ty
        set lx [lane $bn $side]
        hwire m4 $ty $lx [expr {$inner($k) - 0.3 * $side}]
        via3 $lx $ty
        if {![info exists lo($bn,$side)] || $ty < $lo($bn,$side)} { set lo($bn,$side) $ty }
    }
    foreach a {BSP OUTN} {
        lassign $band($a) ya yb
        foreach n [list $a [swap $a]] {
            foreach sx {-1 1} {
                set lx [lane $n $sx]
                set y1 [expr {abs($lx) == 77.7 ? $ybot : $lo($n,$sx)}]
                set yl [line_y $n $lx $ya $yb]
                vwire m3 $lx $y1 $yl
                via3 $lx $yl
            }
        }
        twist $a [swap $a] $ya $yb [lane $a -1] [lane $a 1]
    }
    # top-plate columns on metal5 to their lines; VGP and VGN also up to the top edge
    foreach k [array names col] {
        lassign $k tn tx
        lassign $col($k) ylo yhi
        set a [expr {$tn in {TSP TSN} ? "TSP" : "VGP"}]
        set yl [line_y $tn $tx {*}$band($a)]
        set y2 [expr {$a eq "TSP" ? $yl : $yhi}]
        set y1 [expr {$a eq "TSP" ? $ylo : $yl}]
        if {abs($tx) > 55} { set y2 -0.8; via4 $tx -0.8; vwire m4 $tx -0.8 0.0 0.6; lappend exp(int1_caps,$tn) [list $tx 0.0] }
        rect m5 [expr {$tx - 0.8}] [expr {$y1 - 0.8}] [expr {$tx + 0.8}] [expr {$y2 + 0.8}]
        via4 $tx $yl
        if {$tn eq $a} { lappend span($a,[expr {$tx < 0}]) $tx }
    }
    foreach a {TSP VGP} {
        lassign $band($a) ya yb
        twist $a [swap $a] $ya $yb [tcl::mathfunc::min {*}$span($a,1)] [tcl::mathfunc::max {*}$span($a,0)]
    }
    # exports: TS at the ends of its lines, BS and OUT at their lanes, VG to the OTA's inputs
    set xts [tcl::mathfunc::min {*}$span(TSP,1)]
    foreach {n x y1 y2} [list TSP $xts -2.2 0 BSP -73.5 -5.4 0 OUTN -77.7 -8.6 0 OUTN -77.7 $ybot $ybot \
            VGP -50.0 -151.6 $ybot] {
        foreach sx {-1 1} {
            set m [expr {$sx < 0 ? $n : [swap $n]}]
            set xx [expr {$sx * abs($x)}]
            vwire m4 $xx $y1 $y2 0.6
            if {$y1 == $y2} { via3 $xx $y1; crect m4 $xx $y1 0.6 0.6 }
            lappend exp(int1_caps,$m) [list $xx $y2]
        }
    }
    set bottom(int1_caps) $ybot
    foreach p {TSP BSP TSN BSN VGP VGN OUTP OUTN} { lappend pts $p {*}[lindex $exp(int1_caps,$p) end] }
    ports $pts
}

# ======================================================================
# int1_sw  sampling, top-plate and reset switches, above the array
# ======================================================================
proc sw_cell {} {
    global bottom exp
    set nl nfet_01v8_lvt
    set pl pfet_01v8_lvt
    build int1_sw [list {P1D P1DB P1 P2 RST RSTB} [list 1 [sym [list \
        {m pfet_01v8 4 0.15 RSTB OUTN VCMO VDDA} [list m $nl 2 0.15 RST OUTN VCMO VSSA] \
        [list m $pl 8 0.35 P1DB BSP VINP VDDA] [list m $pl 8 0.35 P1DB BSP VINP VDDA] \
        [list m $nl 8 0.15 P1D BSP VINP VSSA] [list m $nl 8 0.15 P1 TSP VCMI VSSA] \
        [list m $nl 3 0.15 P2 TSP VGP VSSA] [list m $nl 2 0.15 RST VGP VCMI VSSA]] {{gap 92}}]] \
        {VDDA VSSA VCMO VCMI {VINP VINN} {OUTN OUTP} {BSP BSN} {TSP TSN} {VGP VGN}}]
    # straight down to the array's edge; the bottom plates also up to refsw
    foreach n {TSP VGP BSP OUTN} x {-52.35 -55.55 -73.5 -77.7} {
        set ends [expr {$n eq "BSP" ? [list 0 $bottom(int1_sw)] : $bottom(int1_sw)}]
        riser int1_sw $n $x $ends
        riser int1_sw [swap $n] [expr {-$x}] $ends
    }
    foreach n {P1D P1DB P1 P2 RST RSTB VDDA VSSA VCMO VCMI VINP VINN} { ring int1_sw $n }
    # P1B and P2B switch nothing here: a labelled piece on their lanes
    foreach n {P1B P1B P2B P2B} s {-1 1 -1 1} { set x [lane $n $s]; vwire m4 $x -0.5 0 0.6; lappend exp(int1_sw,$n) [list $x 0.0] }
    finish int1_sw {VINP VINN TSP TSN BSP BSN VGP VGN OUTP OUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B
        RST RSTB VDDA VSSA}
}

# ======================================================================
# refsw  reference switches, zero-state short and their gate logic, above int1_sw
# ======================================================================
# The short's fingers sit beside the NMOS switch, half of them each way round; its gate logic
# in the middle of the logic row.
set refsw_top {VREFP -2.0 VREFN 2.0 VDDD -4.0 VSSD 4.0 BIT -30.0 BITB 30.0 ZERO -34.0 ZEROB 34.0
    P2D -32.0 P2DB 32.0}
proc refsw_cell {} {
    global bottom
    set nl nfet_01v8_lvt
    set pl pfet_01v8_lvt
    build refsw [list {P2D P2DB ZERO ZEROB {BIT BITB}} [list 1 [sym {
        {m pfet_01v8 2 0.15 BIT VDDD GPU VDDD} {m pfet_01v8 2 0.15 P2D VDDD GPU VDDD}
        {m pfet_01v8 2 0.15 ZEROB VDDD GPU VDDD}
        {m pfet_01v8 6 0.15 ZERO VDDD MPZ VDDD} {m pfet_01v8 6 0.15 BIT MPZ MPD VDDD}
        {m pfet_01v8 6 0.15 P2DB MPD GPD VDDD}
        {m nfet_01v8 3 0.15 BIT NPU GPU VSSA} {m nfet_01v8 3 0.15 P2D NPZ NPU VSSA}
        {m nfet_01v8 3 0.15 ZEROB VSSD NPZ VSSA}
        {m nfet_01v8 1 0.15 BIT VSSD GPD VSSA} {m nfet_01v8 1 0.15 P2DB VSSD GPD VSSA}
        {m nfet_01v8 1 0.15 ZERO VSSD GPD VSSA}} {
        {m pfet_01v8 4 0.15 ZERO VDDD GSHB VDDD} {m pfet_01v8 4 0.15 P2D VDDD GSHB VDDD}
        {m nfet_01v8 8 0.15 P2D NSH GSHB VSSA} {m nfet_01v8 8 0.15 ZERO VSSD NSH VSSA}
        {m pfet_01v8 8 0.15 ZEROB VDDD MSH VDDD} {m pfet_01v8 8 0.15 P2DB MSH GSH VDDD}
        {m nfet_01v8 2 0.15 ZEROB VSSD GSH VSSA} {m nfet_01v8 2 0.15 P2DB VSSD GSH VSSA}}]] \
        {VDDD VSSD VSSA {MPD MND} {MPZ MNZ} {NPU NNU} {NPZ NNZ} NSH MSH {GPU GNU} {GPD GND_N} GSH
            GSHB} [list 1 [sym [list \
        {m pfet_01v8 8 0.15 GPU VREFP BSP VDDA} {m pfet_01v8 8 0.15 GPU VREFP BSP VDDA} \
        {m nfet_01v8 6 0.15 GPD VREFN BSP VSSA} [list m $nl 6 0.15 GSH BSP BSN VSSA] \
        [list m $pl 8 0.35 GSHB BSP BSN VDDA] [list m $nl 6 0.15 GSH BSP BSN VSSA] \
        [list m $pl 8 0.35 GSHB BSP BSN VDDA]] {{gap 91}}]] {VREFP VREFN VDDA VSSA BSP BSN}]
    riser refsw BSP -73.5 $bottom(refsw)
    riser refsw BSN 73.5 $bottom(refsw)
    foreach {n x} $::refsw_top { riser refsw $n $x 0 }
    foreach n {VDDA VSSA} { ring refsw $n }
    finish refsw {BSP BSN VREFP VREFN BIT BITB ZERO ZEROB P2D P2DB VDDA VDDD VSSD VSSA}
}

# ======================================================================
# cmfb  switched-capacitor common-mode loop, under the OTA
# ======================================================================
proc cmfb_cell {} {
    build cmfb [list {VCMFB {BN BP}} \
        [list 1 [sym {{c 6.0 6.0 BN AN} {gap 3} {c 6.0 6.0 VCMFB OUTN}} {{gap 8}}]] \
        {{OUTN OUTP} {AN AP} {BN BP} VCMFB VCMO VBREF VDDA VSSA} [list -1 [sym {
        {m nfet_01v8 0.5 0.15 P1 AN VCMO VSSA} {m pfet_01v8 1 0.15 P1B AN VCMO VDDA}
        {m nfet_01v8 0.5 0.15 P1 BN VBREF VSSA} {m pfet_01v8 1 0.15 P1B BN VBREF VDDA}
        {m nfet_01v8 0.5 0.15 P2 AN OUTN VSSA} {m pfet_01v8 1 0.15 P2B AN OUTN VDDA}
        {m nfet_01v8 0.5 0.15 P2 BN VCMFB VSSA} {m pfet_01v8 1 0.15 P2B BN VCMFB VDDA}} {
        {m nfet_01v8 1 0.15 RST VCMFB VBREF VSSA} {m pfet_01v8 2 0.15 RSTB VCMFB VBREF VDDA}}]] \
        {P1 P1B P2 P2B RST RSTB}]
    riser cmfb BN -14.86
    riser cmfb BP 14.86
    foreach x {-2.5 2.5} { riser cmfb VCMFB $x 0 }
    riser cmfb OUTN -77.7 0
    riser cmfb OUTP 77.7 0
    foreach n {VCMO VDDA VSSA P1 P1B P2 P2B RST RSTB} { ring cmfb $n }
    ring cmfb VBREF VBP
    finish cmfb {OUTP OUTN VCMFB VCMO VBREF P1 P1B P2 P2B RST RSTB VDDA VSSA}
}

# ======================================================================
# ota  two-stage Miller OTA, its input pair against the array
# ======================================================================
proc ota_cell {} {
    global bottom
    set pl pfet_01v8_lvt
    # input pair: ABBA fingers between dummies tied to the tail
    set pair [list [list m $pl 15 0.7 TAIL TAIL TAIL TAIL]]
    foreach s {A B B A A B B A A B B A A B B A A B B A} { lappend pair [list m $pl 15 0.7 IN$s TAIL S1$s TAIL] }
    set pair [string map {INA INP INB INN S1A S1P S1B S1N} [lappend pair [lindex $pair 0]]]
    # tail and output loads: W=2 L=1 units, the VBP and VCMFB segments in the middle
    for {set i 0} {$i < 32} {incr i} {
        lappend tail [list m pfet_01v8 2 1 [expr {$i >= 14 && $i < 18 ? "VBP" : "VBPX"}] VDDT TAIL VDDT]
    }
    for {set i 0} {$i < 16} {incr i} {
        lappend loads [list m pfet_01v8 2 1 [expr {$i >= 14 ? "VCMFB" : "VCMFBX"}] VDDA OUTN VDDA]
    }
    set loads [sym $loads]
    # stage 2 and stage-1 loads as W=16 fingers, the mode switches and power-down beside them
    for {set i 0} {$i < 6} {incr i} {
        lappend nmos [expr {$i < 4 ? {m nfet_01v8 16 1 S1N VSSA OUTN VSSA} : {m nfet_01v8 16 1 CMR VSSA S1N VSSA}}]
    }
    lappend nmos {m nfet_01v8 1 0.15 PD VSSA S1N VSSA} {m nfet_01v8_lvt 8 0.15 LPB ZMN ZN VSSA} \
        {m pfet_01v8_lvt 8 0.35 LP ZMN ZN VDDA}
    build ota [list {INP INN TAIL} [list 1 $pair] {S1P S1N TAIL VDDT} [list -1 $tail] {VBP VBPX VCMFBX VCMFB} \
        [list 1 $loads] {VDDA {OUTN OUTP}} [list -1 $loads] {VCMFB VCMFBX LP LPB PD {S1N S1P} CMR} \
        [list 1 [sym $nmos {{m nfet_01v8 2 0.5 LPB VCMFBX VCMFB VSSA} {m pfet_01v8 2 0.5 LP VCMFBX VCMFB VDDA}
            {m pfet_01v8 1 0.15 LPB VDDA VCMFBX VDDA}}]] \
        {VSSA {OUTN OUTP} VDDA VCMFBX VCMFB {ZMN ZMP} {S1N S1P} {ZN ZP}} \
        [list 1 [sym {{c 26.3 26.3 ZN OUTN} {r 1 12 ZMN ZN VSSA} {r 1 1 ZMN S1N VSSA} {c 6.9 6.9 S1N CMR}
            {s 0.35 25.0 6 S1N R2M VSSA} {s 0.35 25.0 6 R2M CMR VSSA}} {{gap 6}}]] \
        {{OUTN OUTP} {ZN ZP} {S1N S1P} {R2M R1M} CMR VSSA}]
    foreach {n x} {INP -50.0 INN 50.0} { riser ota $n $x 0 }
    foreach x {-2.5 2.5} { riser ota VCMFB $x $bottom(ota) }
    riser ota CMR 0.0
    foreach x {-47.5 47.5} { riser ota TAIL $x }
    foreach {n x} {S1N -73.4 ZN -74.6 OUTN -77.7} {
        set ends [expr {$n eq "OUTN" ? [list 0 $bottom(ota)] : {}}]
        riser ota $n $x $ends
        riser ota [swap $n] [expr {-$x}] $ends
    }
    foreach x {-72.2 72.2} { riser ota VCMFBX $x }
    foreach n {VBP VBPX PD VDDT VDDA VSSA} { ring ota $n }
    ring ota LP EN8B
    ring ota LPB EN8
    finish ota {INP INN OUTP OUTN VCMFB VBP VBPX LP LPB PD VDDA VDDT VSSA}
}

# ======================================================================
# integ1: leaves stacked on the centre line, straight wires between facing ports, the ring
# ======================================================================
foreach leaf {caps_cell sw_cell refsw_cell cmfb_cell ota_cell} { $leaf }

open_cell integ1
set y 0.0
foreach c {refsw int1_sw int1_caps ota cmfb} {
    set oy($c) $y
    box [um 0] [um $y] [um 0] [um $y]
    getcell $c child 0 0
    set y [expr {$y + $bottom($c) - 2.0}]
}
set ybot [expr {$y + 2.0}]
proc pts {c net} { global exp oy; lmap p $exp($c,$net) { list [lindex $p 0] [expr {[lindex $p 1] + $oy($c)}] } }
# facing ports: the upper leaf's lowest export to the lower leaf's highest at the same x
foreach {up lo pairs} {refsw int1_sw {BSP BSP BSN BSN}
        int1_sw int1_caps {TSP TSP TSN TSN VGP VGP VGN VGN BSP BSP BSN BSN OUTN OUTN OUTP OUTP}
        int1_caps ota {VGP INP VGN INN OUTN OUTN OUTP OUTP} ota cmfb {OUTN OUTN OUTP OUTP VCMFB VCMFB}} {
    foreach {a b} $pairs {
        foreach p [pts $up $a] { foreach q [pts $lo $b] {
            lassign [concat $p $q] x1 y1 x2 y2
            if {abs($x1 - $x2) < 0.01 && $y1 - $y2 > 1.0 && $y1 - $y2 < 3.0} { vwire m4 $x1 $y2 $y1 0.6; set link($a) $p }
        } }
    }
}
# the ring: each net's lane on both sides, from its leaves out to the block's edge
set ytop 0.3
# the OTA's and cmfb's own nets come out at the bottom, the others at the top
set below {VBP VBPX EN8B EN8 PD VDDT P1B P2B}
array set alias {ota,EN8B LP ota,EN8 LPB cmfb,VBP VBREF}
foreach net [concat $below {VCMO RSTB RST P2 P1 P1DB P1D VCMI VINP VINN VDDA VSSA}] {
    foreach side {-1 1} {
        if {[swap $net] ne $net && [info exists lane_l($net)] != ($side < 0)} continue
        set x [lane $net $side]
        set ys [expr {$net in $below ? $ybot : $ytop}]
        if {$net in $wide} { lappend ys $ybot }
        foreach c {ota cmfb int1_sw refsw} {
            set n [expr {[info exists alias($c,$net)] ? $alias($c,$net) : $net}]
            if {![info exists exp($c,$n)]} continue
            foreach p [pts $c $n] { if {abs([lindex $p 0] - $x) < 0.01} { lappend ys [lindex $p 1] } }
        }
        vwire m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [expr {$net in $wide ? 1.2 : 0.6}]
        if {![info exists link($net)]} { set link($net) [list $x [expr {$net in $below ? $ybot + 0.2 : $ytop - 0.2}]] }
    }
}
foreach {n x} $refsw_top { vwire m4 $x -0.5 $ytop 0.6; set link($n) [list $x 0.0] }
foreach p {VINP VINN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBPX EN8 EN8B P1 P1B P1D P1DB P2 P2B P2D
        P2DB RST RSTB BIT BITB ZERO ZEROB PD VDDA VDDT VSSA VDDD VSSD} { lappend pts $p {*}$link($p) }
ports $pts

# ---- write
foreach c [concat {int1_caps int1_sw refsw cmfb ota} [lmap k [array names gen_cache] {set gen_cache($k)}] integ1] { load $c; save $c }
gds write integ1.gds
quit -noprompt
