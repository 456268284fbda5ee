# Layout helpers shared by the cell scripts

# Drawing rules
set tpitch   0.55   ;# m2 track pitch
set theight  0.36
set kpitch   0.9    ;# m3 trunk pitch
set kwidth   0.5
set rowgap   2.0
set instgap  0.8

# Paint helpers
proc g5 {v} { return [expr {round($v / 0.005) * 0.005}] }
proc rect {layer xa ya xb yb} {
    box values [g5 $xa]um [g5 $ya]um [g5 $xb]um [g5 $yb]um
    paint $layer
}
proc cut {x y h} {
    set x [g5 $x]; set y [g5 $y]
    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
}
proc via1 {x y} { cut $x $y 0.13; sky130::via1_draw }
proc via2 {x y} { cut $x $y 0.14; sky130::via2_draw }
proc via3 {x y} { cut $x $y 0.16; sky130::via3_draw }
proc track {net y xend} {
    global kx theight vias
    rect m2 [expr {$kx($net) - 0.25}] [expr {$y - $theight / 2}] [expr {$xend + 0.2}] [expr {$y + $theight / 2}]
    lappend vias [list $net $y 2]
}

# Place a generator cell with its centre at x (left edge) and cy
proc place {name dev x cy params} {
    box values [g5 $x]um 0um [g5 $x]um 0um
    magic::gencell sky130::$dev $name {*}$params
    select cell $name
    units microns
    set b [box values]
    units internal
    set d [g5 [expr {$cy - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
    if {$d > 0} { move n ${d}um } elseif {$d < 0} { move s [expr {-$d}]um }
    select cell $name
    units microns
    set b [box values]
    units internal
    select clear
    return $b
}

# One MOS instance: strip nets left to right, gate net of each finger
proc mos {name dev w l strips gates body x cy} {
    global terms wells
    set nf [llength $gates]
    set b [place $name $dev $x $cy [list w $w l $l nf $nf guard 1 topc 1 botc 1 viagl 100]]
    if {[string match *pfet* $dev]} { lappend wells $b }
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    if {$nf > 1} { set le [expr {max($l, 0.185)}] } else { set le $l }
    set dx [expr {2 * ceil($le / 2.0 / 0.005 - 1e-6) * 0.005 + 0.29}]
    set gtp [expr {[string match *pfet* $dev] ? 0.32 : 0.275}]
    set pad [expr {$w / 2.0 + $gtp}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$cx + ($k - $nf / 2.0) * $dx}]
        lappend terms [list sd [lindex $strips $k] $sx [expr {$w / 2.0 - 0.12}]]
    }
    set alt [expr {$nf > 1 && $l < 0.26}]
    for {set f 0} {$f < $nf} {incr f} {
        set fx [expr {$cx + ($f + 0.5 - $nf / 2.0) * $dx}]
        if {$alt && $f % 2 == 0} {
            lappend terms [list gbot [lindex $gates $f] $fx $pad]
        } else {
            lappend terms [list gtop [lindex $gates $f] $fx $pad]
        }
    }
    set ringx [expr {$cx - $nf / 2.0 * $dx - 0.57}]
    if {$body ne ""} { lappend terms [list sd $body $ringx 100] }
    return [lindex $b 2]
}

# A row of poly resistor bars, top and bottom end nets
proc res {name dev w l tops bots body x cy} {
    global terms
    set nx [llength $tops]
    set b [place $name $dev $x $cy [list w $w wmax $w l $l nx $nx guard 1 viagl 100]]
    set cx [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set p [expr {$w + 0.48}]
    set pad [expr {$l / 2.0 + 1.0}]
    for {set i 0} {$i < $nx} {incr i} {
        set bx [expr {$cx + ($i - ($nx - 1) / 2.0) * $p}]
        lappend terms [list gtop [lindex $tops $i] $bx $pad]
        lappend terms [list gbot [lindex $bots $i] $bx $pad]
    }
    if {$body ne ""} {
        lappend terms [list sd $body [expr {$cx - ($nx - 1) / 2.0 * $p - $w / 2.0 - 0.565}] 100]
    }
    return [lindex $b 2]
}

# Route a row: inner tracks for strips, outer tracks for gates and bar ends
proc route {cy} {
    global terms tpitch
    set limit [dict create]
    foreach t $terms {
        lassign $t kind net x lim
        if {$kind ne "sd"} continue
        if {![dict exists $limit $net] || $lim < [dict get $limit $net]} { dict set limit $net $lim }
    }
    set order [lsort -real -stride 2 -index 1 $limit]
    set n [expr {[llength $order] / 2}]
    set slots {}
    for {set i 0} {$i < $n} {incr i} { lappend slots [expr {($i - ($n - 1) / 2.0) * $tpitch}] }
    set slots [lsort -command {apply {{a b} {expr {abs($a) < abs($b) - 1e-9 ? -1 : (abs($a) > abs($b) + 1e-9 ? 1 : 0)}}}} $slots]
    set i 0
    foreach {net lim} $order {
        dict set ypos $net [lindex $slots $i]
        incr i
    }
    set top 0; set bot 0
    foreach t $terms {
        lassign $t kind net x lim
        if {$kind eq "gtop" && $lim > $top} { set top $lim }
        if {$kind eq "gbot" && $lim > $bot} { set bot $lim }
    }
    set gt {}; set gb {}
    foreach t $terms {
        lassign $t kind net x lim
        if {$kind eq "gtop" && $net ni $gt} { lappend gt $net }
        if {$kind eq "gbot" && $net ni $gb} { lappend gb $net }
    }
    set ymin [expr {$cy - $bot}]; set ymax [expr {$cy + $top}]
    foreach t $terms {
        lassign $t kind net x lim
        if {$kind eq "sd"} {
            set y [expr {$cy + [dict get $ypos $net]}]
            if {abs($y - $cy) > $lim + 1e-6} { error "track $net at [expr {$y - $cy}] outside strip $x" }
            via1 $x $y
            lappend cuts($net) $x
        } else {
            if {$kind eq "gtop"} {
                set y [expr {$cy + $top + $tpitch * ([lsearch $gt $net] + 1)}]
                set yp [expr {$cy + $lim}]
            } else {
                set y [expr {$cy - $bot - $tpitch * ([lsearch $gb $net] + 1)}]
                set yp [expr {$cy - $lim}]
            }
            rect m1 [expr {$x - 0.115}] [expr {min($y, $yp) - 0.115}] [expr {$x + 0.115}] [expr {max($y, $yp) + 0.115}]
            via1 $x $y
            dict set ypos "$kind:$net" [expr {$y - $cy}]
            set ymin [expr {min($ymin, $y)}]; set ymax [expr {max($ymax, $y)}]
        }
        set key "$kind:$net"
        if {$kind eq "sd"} { set key "sd:$net" }
        if {![info exists xend($key)] || $x > $xend($key)} { set xend($key) $x }
    }
    # Join neighbouring strips of one net, whose via pads would sit too close
    foreach net [array names cuts] {
        set y [expr {$cy + [dict get $ypos $net]}]
        set xs [lsort -real $cuts($net)]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set xa [lindex $xs [expr {$i - 1}]]; set xb [lindex $xs $i]
            if {$xb - $xa < 0.7} { rect m1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}] }
        }
    }
    foreach key [array names xend] {
        lassign [split $key :] kind net
        set off [dict get $ypos [expr {$kind eq "sd" ? $net : $key}]]
        track $net [expr {$cy + $off}] $xend($key)
    }
    set terms {}

    # One well under a row of pfets, so that neighbouring wells merge
    global wells
    if {[llength $wells]} {
        set xa 1e9; set ya 1e9; set xb -1e9; set yb -1e9
        foreach b $wells {
            lassign $b l0 b0 r0 t0
            set xa [expr {min($xa, $l0)}]; set ya [expr {min($ya, $b0)}]
            set xb [expr {max($xb, $r0)}]; set yb [expr {max($yb, $t0)}]
        }
        rect nwell $xa $ya $xb $yb
        set wells {}
    }
    return [list $ymin $ymax]
}

# Start the next row above this one's tracks
proc next_row {ext} {
    global ybase rowgap
    set ybase [expr {[lindex $ext 1] + $rowgap}]
}

# Draw the m3 trunks on the left edge, with labels on the ports and probed nets
proc draw_trunks {} {
    global trunks vias kx kwidth ports labelled
    foreach net $trunks { set lo($net) 1e9; set hi($net) -1e9 }
    foreach v $vias {
        lassign $v net y kind
        if {$y < $lo($net)} { set lo($net) $y }
        if {$y > $hi($net)} { set hi($net) $y }
        if {$kind == 2} { via2 $kx($net) $y } else { via3 $kx($net) $y }
    }
    foreach net $trunks {
        if {$hi($net) < $lo($net)} { error "trunk $net has no connection" }
        set xa [expr {$kx($net) - $kwidth / 2}]
        set xb [expr {$kx($net) + $kwidth / 2}]
        rect m3 $xa [expr {$lo($net) - 0.3}] $xb [expr {$hi($net) + 0.3}]
        if {$net in $ports || $net in $labelled} {
            set yc [expr {$lo($net) + 0.3}]
            box values [g5 $xa]um [g5 [expr {$yc - 0.2}]]um [g5 $xb]um [g5 [expr {$yc + 0.2}]]um
            label $net c m3
            if {$net in $ports} { port make }
        }
    }
}

# Feedback row wiring, shared by Cf in the core and the Cpz units
# Take the stack ends beside the plates out of the routed terminals, route the
# rest, and bring those ends to the bottom plates on m2 and m3. near_n and
# near_p meet the plates of the units centred at cn and cp (half width cw),
# and far meets a lead beside the second stack. Returns the lead's x, or an
# empty string for a row without that stack.
proc plate_ends {cy cn cw cp near_n near_p far keep_far} {
    global terms
    set keep {}
    set ends {}
    foreach t $terms {
        lassign $t kind net x lim
        if {$kind eq "sd" && $net in [list $near_n $near_p $far]} {
            lappend ends [list $net $x]
        } elseif {$kind ne "sd" || $net eq $keep_far} {
            lappend keep $t
        }
    }
    set terms $keep
    route $cy
    set lead ""
    foreach e $ends {
        lassign $e net x
        via1 $x $cy
        if {$net eq $near_n} {
            set to [expr {$cn - $cw - 0.6}]; set plate [expr {$cn - $cw + 0.2}]
        } elseif {$net eq $near_p} {
            set to [expr {$cp + $cw + 0.6}]; set plate [expr {$cp + $cw - 0.2}]
        } else {
            set to [expr {$x + 1.0}]; set plate $to; set lead $to
        }
        rect m2 [expr {min($x, $to) - 0.13}] [expr {$cy - 0.18}] [expr {max($x, $to) + 0.13}] [expr {$cy + 0.18}]
        via2 $to $cy
        rect m3 [expr {min($to, $plate) - 0.2}] [expr {$cy - 0.2}] [expr {max($to, $plate) + 0.2}] [expr {$cy + 0.2}]
    }
    return $lead
}

# Bring the plates to their trunks on m4 lines above the row, a vss line
# between each pair, then join the lead to the last line. lines holds the four
# plate nets in order (a missing one draws no line), trunk_x names the array
# of trunk positions and via_list
# the list that collects the trunk vias. Returns the top of the lines.
proc plate_lines {cy cn cp side lead lines trunk_x via_list} {
    upvar #0 $trunk_x kx $via_list vias
    lassign $lines n1 n2 n3 n4
    set top [expr {$cy + $side / 2.0 + 3.0}]
    set drawn {}
    foreach {net x} [list $n1 [expr {$cn - 0.7}] vss [expr {$cn + 3.1}] \
                         $n2 [expr {$cn + 4.13}] vss [expr {$cp - 5.1}] \
                         $n3 [expr {$cp - 4.13}] vss [expr {$cp - 0.3}] \
                         $n4 [expr {$cp + 0.7}]] {
        if {$net ne ""} { lappend drawn $net $x }
    }
    set i 0
    foreach {net x} $drawn {
        set yl [expr {$top + $i * 1.2}]
        if {$net ne "vss"} { rect m4 [expr {$x - 0.3}] [expr {$cy + 1.0}] [expr {$x + 0.3}] [expr {$yl + 0.3}] }
        rect m4 [expr {$kx($net) - 0.3}] [expr {$yl - 0.3}] [expr {$x + 0.3}] [expr {$yl + 0.3}]
        lappend vias [list $net $yl 3]
        incr i
    }
    if {$lead ne ""} {
        rect m3 [expr {$lead - 0.25}] [expr {$cy - 0.2}] [expr {$lead + 0.25}] [expr {$cy + 0.6}]
        via3 $lead [expr {$cy + 0.4}]
        rect m4 [expr {$lead - 0.3}] [expr {$cy + 0.1}] [expr {$lead + 0.3}] [expr {$yl + 0.3}]
        rect m4 [expr {$cp + 0.4}] [expr {$yl - 0.3}] [expr {$lead + 0.3}] [expr {$yl + 0.3}]
    }
    return [expr {$yl + 0.3}]
}
