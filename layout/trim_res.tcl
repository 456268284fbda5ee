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
    200k 21.87 0.42  0.55
    80k  8.08  0.55  0.26
    54k  5.09  0.8   0.26
    40k  3.48  1.05  0.26
}

set unit_w 0.7
set bar_pitch [expr {$unit_w + 0.48}]
set clear 0.6   ;# device rings to their tracks
set apart 0.43  ;# least distance between two nets' verticals

# Space the leg nodes' tracks widely, because their capacitance inside R1's chain lengthens
# the time-constant step of the msb
set leg_pitch 1.1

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

# Size of a device, placed and deleted again
proc measure {dev params} {
    set b [place XPROBE $dev 0 0 $params]
    select cell XPROBE
    delete
    select clear
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

# Gate contacts on top only, which needs l of 0.26 or more once there are two fingers
proc mos_params {w l nf} {
    if {$nf > 1 && $l < 0.26} { error "fingers of l=$l alternate their gate contacts" }
    return [list w $w l $l nf $nf guard 1 topc 1 botc 0 viagl 100]
}

proc strip_pitch {l} { return [expr {2 * ceil($l / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29}] }

# Centres of the strips and the ring of a device, which leave downwards
proc down_x {cx l nf} {
    set dx [strip_pitch $l]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$cx + ($k - $nf / 2.0) * $dx}] }
    return [concat $xs [expr {$cx - $nf / 2.0 * $dx - 0.57}]]
}

# One device: strips and ring down, gates up
proc row_mos {name dev w l strips gate body x cy} {
    set nf [expr {[llength $strips] - 1}]
    set b [place_at $name $dev $x $cy [mos_params $w $l $nf]]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set pfet [string match *pfet* $dev]

    # Without the bottom gate contacts the diffusion sits below the box's centre
    set yd [expr {$cy - ($pfet ? 0.18 : 0.155)}]
    set terms {}
    foreach net [concat $strips $body] x [down_x $cx $l $nf] { lappend terms [list $net $x $yd down] }
    set yg [expr {$yd + $w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    for {set f 0} {$f < $nf} {incr f} {
        lappend terms [list $gate [expr {$cx + ($f + 0.5 - $nf / 2.0) * [strip_pitch $l]}] $yg up]
    }
    return [list $b $terms]
}

# Keep every x apart from the others' verticals
proc clear_of {xs others} {
    foreach x $xs { foreach other $others { if {abs($x - $other) < $::apart} { return 0 } } }
    return 1
}

# Terms that leave their pads in one direction
proc heading {terms dir} {
    set out {}
    foreach t $terms { if {[lindex $t 3] eq $dir} { lappend out $t } }
    return $out
}

# Draw the terms that meet a row of tracks, nets from the bottom up; ports reach the cell's edges
proc tracks {terms base nets edges reach {pitch 0}} {
    global tpitch theight track_rows apart
    if {$pitch == 0} { set pitch $tpitch }
    foreach t $terms {
        lassign $t net x y
        if {[lsearch $nets $net] < 0} { error "net $net has no track" }
        set yt($net) [expr {$base + [lsearch $nets $net] * $pitch}]
    }

    # Refuse two nets whose verticals would touch
    foreach t $terms {
        lassign $t net x y
        foreach u $terms {
            lassign $u other xu yu
            if {$other eq $net || abs($x - $xu) >= $apart - 1e-6} continue
            if {min(max($y, $yt($net)), max($yu, $yt($other))) + 0.3 > max(min($y, $yt($net)), min($yu, $yt($other)))} {
                error "verticals of $net and $other meet near x = $x"
            }
        }
    }
    foreach t $terms {
        lassign $t net x y
        drop $x $y $yt($net)
        lappend xs($net) $x
    }

    # One m2 track a net
    lassign $edges left right
    set k 0
    foreach net $nets {
        set y [expr {$base + $k * $pitch}]
        set xa [tcl::mathfunc::min {*}$xs($net)]
        set xb [tcl::mathfunc::max {*}$xs($net)]
        if {[dict exists $reach $net]} {
            if {"left" in [dict get $reach $net]} { set xa $left }
            if {"right" in [dict get $reach $net]} { set xb $right }
        }
        rect m2 [expr {$xa - 0.2}] [expr {$y - $theight / 2}] [expr {$xb + 0.2}] [expr {$y + $theight / 2}]
        lappend track_rows [list $net $y $xa $xb]
        incr k
    }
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
    global base_units legs unit_w bar_pitch clear tpitch instgap track_rows leg_pitch
    set track_rows {}
    load trim_res_$value
    units internal
    snap internal

    # Resistor row: a dummy, the base, the legs, a dummy
    set chain $base_units
    set taps [dict create 0 a $base_units [lindex $legs 0 3]]
    set switches {}
    foreach leg $legs {
        lassign $leg name units fingers from to gate
        incr chain $units
        dict set taps $chain $to

        # Strips alternate from the far end, which the fingers then share
        set strips {}
        for {set k 0} {$k <= $fingers} {incr k} { lappend strips [expr {$k % 2 ? $from : $to}] }
        lappend switches [list $strips $gate]
    }
    set bars [expr {$chain + 2}]
    lassign [place_at XRR sky130_fd_pr__res_high_po_0p69 0 0 \
        [list w $unit_w wmax $unit_w l $unit nx $bars guard 1 viagl 100 viagr 100]] rl rb rr rt
    set cx [expr {($rl + $rr) / 2.0}]
    for {set i 0} {$i < $bars} {incr i} { set bx($i) [expr {$cx + ($i - ($bars - 1) / 2.0) * $bar_pitch}] }
    # Centre of the head contacts, which the generator draws 1.08 um beyond the body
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
    set below {}
    set above [list [list vss [expr {$cx - $ring}] 0 up]]

    # Switch row right-aligned over the legs, shifted until each top tap has a clear bar
    set widths {}
    set sw_h 0
    foreach sw $switches {
        lassign [measure sky130_fd_pr__nfet_01v8_lvt [mos_params $finger_w $finger_l [expr {[llength [lindex $sw 0]] - 1}]]] w h
        lappend widths $w
        set sw_h [expr {max($sw_h, $h)}]
    }
    set t1 [expr {$rt + $clear}]
    set t1_nets {vss m2 m1 m0 b}
    set sy [expr {$t1 + ([llength $t1_nets] - 1) * $leg_pitch + $clear + $sw_h / 2.0}]
    set picked {}
    for {set shift 0} {$shift < 40} {incr shift} {
        set x0 [expr {$rr - [tcl::mathop::+ {*}$widths] - ([llength $widths] - 1) * $instgap - 0.3 * $shift}]
        set busy {}
        set x $x0
        foreach sw $switches w $widths {
            lappend busy {*}[down_x [expr {$x + $w / 2.0}] $finger_l [expr {[llength [lindex $sw 0]] - 1}]]
            set x [expr {$x + $w + $instgap}]
        }
        set picked {}
        dict for {k net} $taps {
            if {$k % 2 == 0} continue
            foreach j [list $k [expr {$k + 1}]] {
                if {[clear_of [list $bx($j)] $busy]} { dict set picked $k $j; break }
            }
        }
        if {[dict size $picked] == [dict size [dict filter $taps script {k net} {expr {$k % 2}}]]} break
    }
    if {$shift == 40} { error "no clear place for the taps of trim_res_$value" }
    dict for {k net} $taps {
        if {$k % 2} {
            lappend above [list $net $bx([dict get $picked $k]) $head up]
        } else {
            lappend below [list $net $bx([expr {max($k, 1)}]) [expr {-$head}] down]
        }
    }
    set x $x0
    set switch_terms {}
    foreach sw $switches {
        lassign $sw strips gate
        lassign [row_mos XS$gate sky130_fd_pr__nfet_01v8_lvt $finger_w $finger_l $strips $gate vss $x $sy] sb terms
        lappend switch_terms {*}$terms
        set x [expr {[lindex $sb 2] + $instgap}]
    }
    set sw_right [lindex $sb 2]

    # Inverter row at the left, moved further left until its verticals clear the switch gates
    set gates {}
    foreach t [heading $switch_terms up] { lappend gates [lindex $t 1] }
    lassign [measure sky130_fd_pr__nfet_01v8 [mos_params 0.42 0.15 1]] n_w n_h
    lassign [measure sky130_fd_pr__pfet_01v8 [mos_params 0.84 0.15 1]] p_w p_h
    set t2 [expr {[lindex $sb 3] + $clear}]
    set t2_nets {trim2b trim1b trim0b vss vdd}
    set iy [expr {$t2 + ([llength $t2_nets] - 1) * $tpitch + $clear + max($n_h, $p_h) / 2.0}]
    for {set shift 0} {$shift < 200} {incr shift} {
        set xi [expr {$rl - 0.1 * $shift}]
        set busy {}
        for {set i 0} {$i < 3} {incr i} {
            lappend busy {*}[down_x [expr {$xi + $i * ($n_w + $instgap) + $n_w / 2.0}] 0.15 1]
            lappend busy {*}[down_x [expr {$xi + 3 * ($n_w + $instgap) + 1.0 + $i * ($p_w + $instgap) + $p_w / 2.0}] 0.15 1]
        }
        if {[clear_of $busy $gates]} break
    }
    if {$shift == 200} { error "no clear place for the inverters of trim_res_$value" }
    set x $xi
    set inverter_terms {}
    foreach bit {2 1 0} {
        lassign [row_mos XIN$bit sky130_fd_pr__nfet_01v8 0.42 0.15 [list vss trim${bit}b] trim$bit vss $x $iy] nb terms
        lappend inverter_terms {*}$terms
        set x [expr {[lindex $nb 2] + $instgap}]
    }
    set x [expr {$x + 1.0}]
    set wells {}
    foreach bit {2 1 0} {
        lassign [row_mos XIP$bit sky130_fd_pr__pfet_01v8 0.84 0.15 [list vdd trim${bit}b] trim$bit vdd $x $iy] pb terms
        lappend inverter_terms {*}$terms
        lappend wells $pb
        set x [expr {[lindex $pb 2] + $instgap}]
    }
    rect nwell [lindex $wells 0 0] [lindex $wells 0 1] [lindex $wells end 2] [lindex $wells end 3]
    set inv_top [expr {max([lindex $nb 3], [lindex $pb 3])}]

    # Tracks: a and b below the resistors, the leg nodes, the inverted bits, the bits across the top
    set edges [list [expr {min($rl, $xi) - 1.0}] [expr {max($rr, $sw_right, [lindex $pb 2]) + 1.0}]]
    set reach [dict create a left b right vss left vdd left trim0 {left right} trim1 {left right} trim2 {left right}]
    tracks $below [expr {$rb - $clear - $tpitch}] {b a} $edges $reach
    tracks [concat $above [heading $switch_terms down]] $t1 $t1_nets $edges $reach $leg_pitch
    tracks [concat [heading $switch_terms up] [heading $inverter_terms down]] $t2 $t2_nets $edges $reach
    tracks [heading $inverter_terms up] [expr {$inv_top + $clear}] {trim2 trim1 trim0} $edges $reach

    # Join the two pieces of b at the right edge and of vss at the left edge
    join_tracks b [expr {[lindex $edges 1] - 0.3}]
    join_tracks vss [expr {[lindex $edges 0] + 0.3}]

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
