# CSA core layout

# Sizes
set pair_w      5.16   ;# input pair finger
set pair_l      0.15
set pair_units  200    ;# nf=2 units per side
set pair_rows   2
set pair_dummy  2      ;# dummy fingers at each row end
set casc_l      0.25
set casc_units  80
set casc_group  20     ;# units in one cascode instance
set top_w       8      ;# 32/2 unit as four fingers
set top_l       2
set top_rows    {20 20 20 19 19}
set tail_units  83
set ps_units    6
set sink_w      6
set sink_l      1.5
set sink_units  51
set deg_w       1
set deg_l       68
set nc_w        8
set nc_l        0.5
set ncr_w       7.2    ;# replica, two fingers
set ncr_l       0.75
set nc_units    11
set rst_w       0.42
set rst_l       12
set rst_segs    8
set cf_side     6.92
set probe_w     5.73
set probe_l     0.51   ;# at 0.5 the generator leaves a 10 nm sliver of body

# Drawing rules
set tpitch   0.55   ;# m2 track pitch
set theight  0.36
set kpitch   0.9    ;# m3 trunk pitch
set kwidth   0.5
set rowgap   2.0
set instgap  0.8

set trunks {vss vdd xa_tail in cmref xa_dn xa_dp xa_fn xa_fp xa_sn xa_sp xa_sr xa_xr xa_xb
    xa_nb xa_vbn xa_vbp xa_tn xa_tp ib_ota dp dn outp outn cmfb cmfb_out vgf vcm ib_cmfb
    xcm_ta xcm_tb xcm_sense xcm_dump}
set ports {in cmref outp outn vcm vgf ib_ota ib_cmfb vdd vss}
set labelled {dp dn cmfb cmfb_out xa_tail xa_fn xa_fp}

load csa_core
units internal
snap internal
set x0 [expr {[llength $trunks] * $kpitch + 3.0}]
set i 0
foreach net $trunks { set kx($net) [expr {1.0 + $i * $kpitch}]; incr i }
set vias {}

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

set terms {}
set wells {}
set ybase 0.0

# Degeneration resistors, replica units in the middle
set tops {}
for {set i 0} {$i < 2 * $sink_units} {incr i} {
    lappend tops [expr {($i % 4 == 0 || $i % 4 == 3) ? "xa_sn" : "xa_sp"}]
    if {$i == $sink_units - 1} { lappend tops xa_sr xa_xb }
}
set bots [lrepeat [llength $tops] vss]
set cy [expr {$ybase + $deg_l / 2.0 + 4.0}]
res XRS sky130_fd_pr__res_high_po_0p35 $deg_w $deg_l $tops $bots vss $x0 $cy
next_row [route $cy]

# Folding sinks, common-centroid groups, sink replica in the middle
proc sink_group {name units drain source} {
    set s {}; set g {}
    for {set u 0} {$u < $units} {incr u} { lappend s $source $drain; lappend g xa_nb xa_nb }
    lappend s $source
    return [list $s $g]
}
set A {xa_fn xa_sn}; set B {xa_fp xa_sp}
set q [expr {($sink_units + 3) / 4}]
set r [expr {$sink_units - 3 * $q}]
foreach {row groups} [list 0 [list A $q B $q R 1 B $r A $q] 1 [list B $q A $q B $q A $r]] {
    set cy [expr {$ybase + $sink_w / 2.0 + 2.5}]
    set x $x0
    set n 0
    foreach {kind units} $groups {
        if {$kind eq "R"} { lassign [sink_group x 1 xa_xr xa_sr] s g } else { lassign [sink_group x $units {*}[set $kind]] s g }
        set x [expr {[mos XNS${row}_$n sky130_fd_pr__nfet_01v8 $sink_w $sink_l $s $g "" $x $cy] + $instgap}]
        incr n
    }
    next_row [route $cy]
}

# Nfet cascodes and the cascode replica
proc casc_group {units drain source} {
    set s {}; set g {}
    for {set u 0} {$u < $units} {incr u} { lappend s $source $drain; lappend g xa_vbn }
    set s [lrange $s 0 $units]
    return [list $s $g]
}
set a [expr {($nc_units + 1) / 2}]
set b [expr {$nc_units - $a}]
set cy [expr {$ybase + $nc_w / 2.0 + 2.5}]
set x $x0
set n 0
foreach {units d s} [list $a dn xa_fn $a dp xa_fp R {} {} $b dp xa_fp $b dn xa_fn] {
    if {$units eq "R"} {
        set x [expr {[mos XNRC sky130_fd_pr__nfet_01v8 $ncr_w $ncr_l {xa_xr xa_nb xa_xr} {xa_vbn xa_vbn} "" $x $cy] + $instgap}]
        continue
    }
    lassign [casc_group $units $d $s] st gt
    set x [expr {[mos XNC$n sky130_fd_pr__nfet_01v8 $nc_w $nc_l $st $gt "" $x $cy] + $instgap}]
    incr n
}
next_row [route $cy]

# Small nfets: bias and CMFB loads
set cy [expr {$ybase + 4.0}]
set x [expr {[mos XNB sky130_fd_pr__nfet_01v8 2 1.7 {xa_vbn xa_xb} {xa_vbn} "" $x0 $cy] + $instgap}]
set x [expr {[mos XNM sky130_fd_pr__nfet_01v8 2 1 {cmfb_out vss cmfb_out} {xcm_sense xcm_sense} vss $x $cy] + $instgap}]
next_row [route $cy]
set cy [expr {$ybase + 6.0}]
set x [expr {[mos XND sky130_fd_pr__nfet_01v8 2 1 {xcm_sense vss xcm_dump} {xcm_sense xcm_dump} vss $x0 $cy] + $instgap}]
set x [expr {[mos XNR3 sky130_fd_pr__nfet_01v8 8 8 {xa_vbp vss} {xa_nb} vss $x $cy] + $instgap}]
next_row [route $cy]

# Loop probes
set cy [expr {$ybase + 4.0}]
set x $x0
foreach {name top bot} {XRO1 dp outp XRO2 dn outn XRC cmfb_out cmfb} {
    set x [expr {[res $name sky130_fd_pr__res_high_po_5p73 $probe_w $probe_l [list $top] [list $bot] "" $x $cy] + 2.0}]
}
next_row [route $cy]

# Small pfets: CMFB tails, output cascodes, CMFB pairs, CMFB tail share
set ybase [expr {$ybase + 1.0}]
set cy [expr {$ybase + 6.0}]
set x $x0
set x [expr {[mos XPK1 sky130_fd_pr__pfet_01v8 8 0.5 {xa_tn dn xa_tn} {xa_vbp xa_vbp} vdd $x $cy] + $instgap}]
set x [expr {[mos XPK2 sky130_fd_pr__pfet_01v8 8 0.5 {xa_tp dp xa_tp} {xa_vbp xa_vbp} vdd $x $cy] + $instgap}]
set x [expr {[mos XPTA sky130_fd_pr__pfet_01v8 8 0.5 {ib_cmfb vdd xcm_ta} {ib_cmfb ib_cmfb} vdd $x $cy] + $instgap}]
set x [expr {[mos XPTB sky130_fd_pr__pfet_01v8 8 0.5 {xcm_tb vdd} {ib_cmfb} vdd $x $cy] + $instgap}]
next_row [route $cy]
set cy [expr {$ybase + 6.0}]
set x $x0
set x [expr {[mos XL12 sky130_fd_pr__pfet_01v8_lvt 8 0.5 {xcm_sense xcm_ta xcm_dump} {outp vcm} vdd $x $cy] + $instgap}]
set x [expr {[mos XL34 sky130_fd_pr__pfet_01v8_lvt 8 0.5 {xcm_sense xcm_tb xcm_dump} {outn vcm} vdd $x $cy] + $instgap}]
next_row [route $cy]
set cy [expr {$ybase + 4.5}]
set s {}; set g {}
for {set f 0} {$f < 10} {incr f} { lappend s [expr {$f % 2 ? "xa_tail" : "vdd"}]; lappend g cmfb }
lappend s vdd
set x $x0
set x [expr {[mos XPC sky130_fd_pr__pfet_01v8 4 0.25 $s $g vdd $x $cy] + $instgap}]
set x [expr {[mos XPD sky130_fd_pr__pfet_01v8 4 0.25 {cmfb_out vdd cmfb_out} {cmfb_out cmfb_out} vdd $x $cy] + $instgap}]
set x [expr {[mos XPBP sky130_fd_pr__pfet_01v8 1 2 {xa_vbp vdd} {xa_vbp} vdd $x $cy] + $instgap}]
next_row [route $cy]

# Top sources: tail, mirrors, bias feeds, all 32/2 units on one gate
set special {{0 4 xa_tn} {0 9 xa_tn} {0 15 xa_tn} {4 3 xa_tn} {4 9 xa_tn} {4 14 xa_tn}
    {1 4 xa_tp} {1 10 xa_tp} {1 15 xa_tp} {3 3 xa_tp} {3 9 xa_tp} {3 14 xa_tp}
    {2 9 xa_nb} {2 10 ib_ota} {2 11 xa_vbn}}
if {[tcl::mathop::+ {*}$top_rows] != $tail_units + 2 * $ps_units + 3} { error "top rows hold [tcl::mathop::+ {*}$top_rows] units" }
set row 0
foreach units $top_rows {
    set cy [expr {$ybase + $top_w / 2.0 + 2.5}]
    set s {vdd}; set g {}
    for {set u 0} {$u < $units} {incr u} {
        set d xa_tail
        foreach sp $special { if {[lindex $sp 0] == $row && [lindex $sp 1] == $u} { set d [lindex $sp 2] } }
        lappend s $d vdd $d vdd
        lappend g ib_ota ib_ota ib_ota ib_ota
    }
    mos XPT$row sky130_fd_pr__pfet_01v8 $top_w $top_l $s $g vdd $x0 $cy
    next_row [route $cy]
    incr row
}

# Pair cascodes in the tail well
set ybase [expr {$ybase + 1.0}]
set groups [expr {$casc_units * 2 / $casc_group / 2}]
for {set row 0} {$row < 2} {incr row} {
    set cy [expr {$ybase + $pair_w / 2.0 + 2.5}]
    set x $x0
    for {set n 0} {$n < $groups} {incr n} {
        set a [expr {(($n % 4 == 0 || $n % 4 == 3) ? 1 : 0) ^ $row}]
        set src [expr {$a ? "xa_dn" : "xa_dp"}]
        set drn [expr {$a ? "xa_fn" : "xa_fp"}]
        set s {}; set g {}
        for {set u 0} {$u < $casc_group} {incr u} { lappend s $src $drn; lappend g xa_sr xa_sr }
        lappend s $src
        set x [expr {[mos XQ${row}_$n sky130_fd_pr__pfet_01v8 $pair_w $casc_l $s $g xa_tail $x $cy] + $instgap}]
    }
    next_row [route $cy]
}

# Input pair, common centroid, dummies at both ends
set per_row [expr {2 * $pair_units / $pair_rows}]
for {set row 0} {$row < $pair_rows} {incr row} {
    set cy [expr {$ybase + $pair_w / 2.0 + 3.0}]
    set s {}; set g {}
    for {set d 0} {$d < $pair_dummy} {incr d} { lappend s xa_tail; lappend g xa_tail }
    for {set u 0} {$u < $per_row} {incr u} {
        set a [expr {(($u % 4 == 0 || $u % 4 == 3) ? 1 : 0) ^ ($row % 2)}]
        lappend s xa_tail [expr {$a ? "xa_dn" : "xa_dp"}]
        lappend g {*}[lrepeat 2 [expr {$a ? "in" : "cmref"}]]
    }
    for {set d 0} {$d < $pair_dummy} {incr d} { lappend s xa_tail; lappend g xa_tail }
    lappend s xa_tail
    mos XP$row sky130_fd_pr__pfet_01v8 $pair_w $pair_l $s $g xa_tail $x0 $cy
    next_row [route $cy]
}

# Feedback networks mirrored about the centre line: reset stack, then Cf
set ybase [expr {$ybase + 1.0}]
set cy [expr {$ybase + $cf_side / 2.0 + 2.0}]
set sn [list in]; set sp [list outp]
for {set k 1} {$k < $rst_segs} {incr k} { lappend sn xfn_n$k; lappend sp xfp_n[expr {$rst_segs - $k}] }
lappend sn outn; lappend sp cmref
set g [lrepeat $rst_segs vgf]
set x [expr {[mos XFN sky130_fd_pr__nfet_01v8 $rst_w $rst_l $sn $g "" $x0 $cy] + 1.5}]
set b [place XCFN sky130_fd_pr__cap_mim_m3_1 $x $cy [list w $cf_side l $cf_side]]
set cfn [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
set cfw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
set x [expr {[lindex $b 2] + 4.0}]
set b [place XCFP sky130_fd_pr__cap_mim_m3_1 $x $cy [list w $cf_side l $cf_side]]
select cell XCFP
sideways
select clear
set cfp [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
set x [expr {[lindex $b 2] + 1.5}]
mos XFP sky130_fd_pr__nfet_01v8 $rst_w $rst_l $sp $g "" $x $cy

# Stack ends next to Cf go to its bottom plate on m2, the far ends stay on tracks
set keep {}
set ends {}
foreach t $terms {
    lassign $t kind net x lim
    if {$kind eq "sd" && $net in {outn outp cmref}} { lappend ends [list $net $x] } elseif {$kind ne "sd" || $net eq "in"} { lappend keep $t }
}
set terms $keep
route $cy
foreach e $ends {
    lassign $e net x
    via1 $x $cy
    switch $net {
        outn  { set to [expr {$cfn - $cfw - 0.6}]; set plate [expr {$cfn - $cfw + 0.2}] }
        outp  { set to [expr {$cfp + $cfw + 0.6}]; set plate [expr {$cfp + $cfw - 0.2}] }
        cmref { set to [expr {$x + 1.0}]; set plate $to }
    }
    rect m2 [expr {min($x, $to) - 0.13}] [expr {$cy - 0.18}] [expr {max($x, $to) + 0.13}] [expr {$cy + 0.18}]
    via2 $to $cy
    rect m3 [expr {min($to, $plate) - 0.2}] [expr {$cy - 0.2}] [expr {max($to, $plate) + 0.2}] [expr {$cy + 0.2}]
    if {$net eq "cmref"} { set cmx $to }
}

# Cf plates and the stack's far end reach their trunks on m4 above the row
# A vss line runs between each pair of lines, because 120 um of in beside outn
# added 15 fF to Cf and cut the charge gain by 13 %.
set top [expr {$cy + $cf_side / 2.0 + 3.0}]
set lines [list in [expr {$cfn - 0.7}] vss [expr {$cfn + 3.1}] \
               outn [expr {$cfn + 4.13}] vss [expr {$cfp - 5.1}] \
               outp [expr {$cfp - 4.13}] vss [expr {$cfp - 0.3}] \
               cmref [expr {$cfp + 0.7}]]
set i 0
foreach {net x} $lines {
    set yl [expr {$top + $i * 1.2}]
    if {$net ne "vss"} { rect m4 [expr {$x - 0.3}] [expr {$cy + 1.0}] [expr {$x + 0.3}] [expr {$yl + 0.3}] }
    rect m4 [expr {$kx($net) - 0.3}] [expr {$yl - 0.3}] [expr {$x + 0.3}] [expr {$yl + 0.3}]
    lappend vias [list $net $yl 3]
    incr i
}
rect m3 [expr {$cmx - 0.25}] [expr {$cy - 0.2}] [expr {$cmx + 0.25}] [expr {$cy + 0.6}]
via3 $cmx [expr {$cy + 0.4}]
rect m4 [expr {$cmx - 0.3}] [expr {$cy + 0.1}] [expr {$cmx + 0.3}] [expr {$yl + 0.3}]
rect m4 [expr {$cfp + 0.4}] [expr {$yl - 0.3}] [expr {$cmx + 0.3}] [expr {$yl + 0.3}]

# Trunks, with labels on the ports and probed nets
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

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/csa_core.gds
units microns
puts "csa_core: [box values]"
units internal

# Reset stack alone, the same device as in the feedback, for the loop testbench's loads
load reset_stack
set terms {}
set strips [list a]
for {set k 1} {$k < $rst_segs} {incr k} { lappend strips n$k }
lappend strips b
mos XM sky130_fd_pr__nfet_01v8 $rst_w $rst_l $strips [lrepeat $rst_segs g] vss 0 0
set gx {}
foreach t $terms {
    lassign $t kind net x lim
    if {$kind eq "gtop"} {
        set yg [expr {$lim + $tpitch}]
        rect m1 [expr {$x - 0.115}] [expr {$lim - 0.115}] [expr {$x + 0.115}] [expr {$yg + 0.115}]
        via1 $x $yg
        lappend gx $x
    } elseif {$net in {a b}} {
        via1 $x 0
        set pin($net) [list $x 0]
    } elseif {$net eq "vss"} {
        via1 $x 0
        set pin(vss) [list $x 0]
    }
}
set gx [lsort -real $gx]
rect m2 [expr {[lindex $gx 0] - 0.2}] [expr {$yg - 0.18}] [expr {[lindex $gx end] + 0.2}] [expr {$yg + 0.18}]
set pin(g) [list [lindex $gx 0] $yg]

# Label the ports on their m2 pads
foreach net {a b g vss} {
    lassign $pin($net) x y
    box values [g5 [expr {$x - 0.1}]]um [g5 [expr {$y - 0.1}]]um [g5 [expr {$x + 0.1}]]um [g5 [expr {$y + 0.1}]]um
    label $net c m2
    port make
}
select top cell
gds write build/layout/reset_stack.gds
units microns
puts "reset_stack: [box values]"
quit -noprompt
