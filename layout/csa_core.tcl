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

source layout/common.tcl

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
set cmx [plate_ends $cy $cfn $cfw $cfp outn outp cmref in]

# Cf plates and the stack's far end reach their trunks on m4 above the row
# A vss line runs between each pair of lines, because 120 um of in beside outn
# added 15 fF to Cf and cut the charge gain by 13 %.
plate_lines $cy $cfn $cfp $cf_side $cmx {in outn outp cmref} kx vias

# Trunks, with labels on the ports and probed nets
draw_trunks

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
