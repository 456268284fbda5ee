# Trimmed resistor leaves

# Units of the base, then each leg: units, switch fingers, ends and gate
set base_units 15
set legs {
    {msb  4 1 m2 m1 trim2b}
    {2lsb 2 2 m1 m0 trim1b}
    {lsb  1 4 m0 b  trim0b}
}

# Leaf value, unit length, switch finger width and length
set leaves {
    200k 22.05 0.42  0.41
    80k  8.15  0.49  0.15
    54k  5.14  0.68  0.15
    40k  3.515 0.89  0.15
}

set unit_w 0.7
set bar_pitch [expr {$unit_w + 0.48}]
set gap 0.8
set clear 0.6

source layout/common.tcl

# Vertical m1 from a pad to its track, with the via
proc drop {x ya yb} {
    rect m1 [expr {$x - 0.115}] [expr {min($ya, $yb) - 0.115}] [expr {$x + 0.115}] [expr {max($ya, $yb) + 0.115}]
    via1 $x $yb
}

# Place one generator device with its left edge at x, returning its box
proc place_at {name dev x cy params} {
    set b [place $name $dev $x $cy $params]
    set shift [g5 [expr {$x - [lindex $b 0]}]]
    if {abs($shift) > 0.001} {
        select cell $name
        if {$shift > 0} { move e ${shift}um } else { move w [expr {-$shift}]um }
        select clear
        set b [list [expr {[lindex $b 0] + $shift}] [lindex $b 1] [expr {[lindex $b 2] + $shift}] [lindex $b 3]]
    }
    return $b
}

# One nf=1 device: strips down, gate up, ring down to the body net
proc unit_mos {name dev w l strips gate body x cy} {
    global terms
    set b [place_at $name $dev $x $cy [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagl 100]]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set dx [expr {2 * ceil($l / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29}]
    set pfet [string match *pfet* $dev]
    set gtp [expr {$pfet ? 0.32 : 0.275}]

    # Without the bottom gate contact the diffusion sits below the box's centre
    set yd [expr {$cy - ($pfet ? 0.18 : 0.155)}]
    lappend terms [list [lindex $strips 0] [expr {$cx - $dx / 2}] $yd down]
    lappend terms [list [lindex $strips 1] [expr {$cx + $dx / 2}] $yd down]
    lappend terms [list $gate $cx [expr {$yd + $w / 2.0 + $gtp}] up]
    lappend terms [list $body [expr {$cx - $dx / 2 - 0.57}] $yd down]
    return $b
}

# Draw the terms that meet a row of tracks, base y and nets from the bottom up
proc tracks {base nets edges} {
    global terms tpitch theight track_y
    set lo {}; set hi {}
    foreach t $terms {
        lassign $t net x y dir
        set k [lsearch $nets $net]
        if {$k < 0} { error "net $net has no track" }
        set yt [expr {$base + $k * $tpitch}]
        drop $x $y $yt
        if {![dict exists $lo $net] || $x < [dict get $lo $net]} { dict set lo $net $x }
        if {![dict exists $hi $net] || $x > [dict get $hi $net]} { dict set hi $net $x }
    }

    # Refuse two nets whose verticals would touch
    foreach t $terms {
        lassign $t net x y dir
        set ya [expr {$base + [lsearch $nets $net] * $tpitch}]
        foreach u $terms {
            lassign $u other xu yu diru
            if {$other eq $net || abs($x - $xu) > 0.43} continue
            set yb [expr {$base + [lsearch $nets $other] * $tpitch}]
            if {min(max($y, $ya), max($yu, $yb)) + 0.3 > max(min($y, $ya), min($yu, $yb))} {
                error "verticals of $net and $other meet near x = $x"
            }
        }
    }

    # One m2 track a net, out to the cell's edge for the ports
    lassign $edges left right
    set k 0
    foreach net $nets {
        set y [expr {$base + $k * $tpitch}]
        dict set track_y $net $y
        if {[dict exists $lo $net]} { set xa [dict get $lo $net]; set xb [dict get $hi $net] } else { set xa $right; set xb $left }
        if {[info exists ::reach($net)]} {
            if {"left" in $::reach($net)} { set xa $left }
            if {"right" in $::reach($net)} { set xb $right }
        }
        rect m2 [expr {$xa - 0.2}] [expr {$y - $theight / 2}] [expr {$xb + 0.2}] [expr {$y + $theight / 2}]
        lappend ::track_rows [list $net $y $xa $xb]
        incr k
    }
    set terms {}
    return [expr {$base + ($k - 1) * $tpitch}]
}

# Terms that leave their pads in one direction
proc heading {list dir} {
    set out {}
    foreach t $list { if {[lindex $t 3] eq $dir} { lappend out $t } }
    return $out
}

# Size of a device, placed and deleted again
proc measure {dev params} {
    set b [place XPROBE $dev 0 0 $params]
    select cell XPROBE
    delete
    select clear
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

# Join one net's tracks with m3 at x
proc join_tracks {net x} {
    set ys {}
    foreach row $::track_rows {
        lassign $row name y
        if {$name eq $net} { lappend ys $y; via2 $x $y }
    }
    rect m3 [expr {$x - 0.25}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

proc draw_leaf {value unit finger_w finger_l} {
    global base_units legs unit_w bar_pitch gap clear tpitch terms track_rows reach
    set terms {}
    set below {}
    set track_rows {}
    load trim_res_$value
    units internal
    snap internal

    # Resistor row: a dummy, the base, the legs, a dummy
    set chain $base_units
    set taps [dict create 0 a $base_units [lindex $legs 0 3]]
    foreach leg $legs {
        lassign $leg name units fingers from to gate
        incr chain $units
        dict set taps $chain $to
    }
    set bars [expr {$chain + 2}]
    set b [place_at XRR sky130_fd_pr__res_high_po_0p69 0 0 \
        [list w $unit_w wmax $unit_w l $unit nx $bars guard 1 viagl 100 viagr 100]]
    lassign $b rl rb rr rt
    set cx [expr {($rl + $rr) / 2.0}]
    for {set i 0} {$i < $bars} {incr i} { set bx($i) [expr {$cx + ($i - ($bars - 1) / 2.0) * $bar_pitch}] }
    set head [expr {($unit - 0.08) / 2.0 + 1.0775}]
    set ring [expr {($bars - 1) / 2.0 * $bar_pitch + 0.915}]

    # Chain the bars, node k after bar k, on top for odd k
    for {set k 1} {$k < $chain} {incr k} {
        set y [expr {$k % 2 ? $head : -$head}]
        rect m1 [expr {$bx($k) - 0.3}] [expr {$y - 0.3}] [expr {$bx([expr {$k + 1}]) + 0.3}] [expr {$y + 0.3}]
    }

    # Tie the dummies to the guard ring, which is vss
    foreach {i side} [list 0 -1 [expr {$bars - 1}] 1] {
        foreach y [list $head [expr {-$head}]] {
            set xr [expr {$cx + $side * $ring}]
            rect m1 [expr {min($xr, $bx($i)) - 0.1}] [expr {$y - 0.15}] [expr {max($xr, $bx($i)) + 0.1}] [expr {$y + 0.15}]
        }
    }
    lappend terms [list vss [expr {$cx - $ring}] 0 up]
    set up_terms $terms

    # Cell edges
    set left [expr {$rl - 1.0}]
    set right [expr {$rr + 1.0}]

    # Switch row above the legs, right-aligned with the resistors, then the tracks below the resistors
    set terms {}
    set units_row {}
    foreach leg $legs {
        lassign $leg name units fingers from to gate
        for {set f 0} {$f < $fingers} {incr f} { lappend units_row [list $from $to $gate] }
    }
    set t1 [expr {$rt + $clear}]
    set t1_nets {vss m2 m1 m0 b}
    lassign [measure sky130_fd_pr__nfet_01v8_lvt [list w $finger_w l $finger_l nf 1 guard 1 topc 1 botc 0 viagl 100]] dev_w dev_h
    set sy [expr {$t1 + ([llength $t1_nets] - 1) * $tpitch + $clear + $dev_h / 2.0}]

    # Take each top tap up beside one of its two bars, clear of the switches' verticals
    set dx [expr {2 * ceil($finger_l / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29}]
    set found 0
    for {set shift 0} {$shift < 6 && !$found} {incr shift} {
        set x0 [expr {$rr - [llength $units_row] * ($dev_w + $gap) + $gap - 0.3 * $shift}]
        set busy {}
        for {set i 0} {$i < [llength $units_row]} {incr i} {
            set c [expr {$x0 + $i * ($dev_w + $gap) + $dev_w / 2.0}]
            lappend busy [expr {$c - $dx / 2}] [expr {$c + $dx / 2}] [expr {$c - $dx / 2 - 0.57}]
        }
        set picked {}
        set found 1
        dict for {k net} $taps {
            if {$k % 2 == 0} continue
            set ok ""
            foreach j [list $k [expr {$k + 1}]] {
                set free 1
                foreach xb $busy { if {abs($bx($j) - $xb) < 0.43} { set free 0 } }
                if {$free} { set ok $j; break }
            }
            if {$ok eq ""} { set found 0; break }
            dict set picked $k $ok
        }
    }
    if {!$found} { error "no clear place for the taps of trim_res_$value" }
    dict for {k net} $taps {
        if {$k % 2} {
            lappend up_terms [list $net $bx([dict get $picked $k]) $head up]
        } else {
            lappend below [list $net $bx([expr {max($k, 1)}]) [expr {-$head}] down]
        }
    }
    set terms $below
    set reach(a) left; set reach(b) right
    tracks [expr {$rb - $clear - $tpitch}] {b a} [list $left $right]
    set terms {}
    set x $x0
    set i 0
    foreach u $units_row {
        lassign $u from to gate
        set sb [unit_mos XSW$i sky130_fd_pr__nfet_01v8_lvt $finger_w $finger_l [list $from $to] $gate vss $x $sy]
        set x [expr {[lindex $sb 2] + $gap}]
        incr i
    }
    set sw_terms $terms
    set sw_top [lindex $sb 3]
    set sw_bottom [lindex $sb 1]

    # Tracks between the resistors and the switches
    set terms [concat $up_terms [heading $sw_terms down]]
    set reach(vss) left
    tracks $t1 $t1_nets [list $left $right]

    # Inverter row at the left
    set t2 [expr {$sw_top + $clear}]
    set t2_nets {trim2b trim1b trim0b vss vdd}
    lassign [measure sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100}] dev_w dev_h
    set iy [expr {$t2 + ([llength $t2_nets] - 1) * $tpitch + $clear + $dev_h / 2.0}]
    set gate_terms [heading $sw_terms up]
    set terms {}
    set x [expr {$rl}]
    foreach bit {2 1 0} {
        set nb [unit_mos XIN$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [list vss trim${bit}b] trim$bit vss $x $iy]
        set x [expr {[lindex $nb 2] + $gap}]
    }
    set x [expr {$x + 1.0}]
    set wells {}
    foreach bit {2 1 0} {
        set pb [unit_mos XIP$bit sky130_fd_pr__pfet_01v8 0.84 0.15 [list vdd trim${bit}b] trim$bit vdd $x $iy]
        lappend wells $pb
        set x [expr {[lindex $pb 2] + $gap}]
    }
    rect nwell [lindex $wells 0 0] [lindex $wells 0 1] [lindex $wells end 2] [lindex $wells end 3]
    set inv_terms $terms
    set inv_top [expr {max([lindex $nb 3], [lindex $pb 3])}]

    # Tracks between the switches and the inverters
    set terms [concat $gate_terms [heading $inv_terms down]]
    set reach(vdd) left
    tracks $t2 $t2_nets [list $left $right]

    # Bit tracks above the inverters, across the cell
    set terms [heading $inv_terms up]
    foreach bit {0 1 2} { set reach(trim$bit) {left right} }
    tracks [expr {$inv_top + $clear}] {trim2 trim1 trim0} [list $left $right]

    # Join the two pieces of b at the right edge and of vss at the left edge
    join_tracks b [expr {$right - 0.3}]
    join_tracks vss [expr {$left + 0.3}]

    # Label the ports at the tracks' ends
    foreach net {a b trim0 trim1 trim2 vdd vss} {
        foreach row $track_rows {
            lassign $row name y xa xb
            if {$name ne $net} continue
            set xl [expr {$net eq "b" ? $xb : $xa}]
            box values [g5 [expr {$xl - 0.15}]]um [g5 [expr {$y - 0.15}]]um [g5 [expr {$xl + 0.15}]]um [g5 [expr {$y + 0.15}]]um
            label $net c m2
            port make
            break
        }
    }
    unset reach

    # Write the GDS
    select top cell
    gds write build/layout/trim_res_$value.gds
    units microns
    puts "trim_res_$value: [box values]"
    units internal
}

file mkdir build/layout
foreach {value unit finger_w finger_l} $leaves {
    draw_leaf $value $unit $finger_w $finger_l
}
quit -noprompt
