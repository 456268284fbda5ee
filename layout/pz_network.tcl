# Pole-zero network layout

# Sizes, as Cf and Mf in the CSA core
set rst_w       0.42
set rst_l       12
set rst_segs    8
set cf_side     6.92
set trim_side   4.53
set rows        4      ;# two stacks and two units a row

# Keep each row's lines this far from the next row's metal, Magic's coupling halo
set halo        8.0

source layout/common.tcl

# Edge trunks for the stacks' far ends, gates and substrate ties
set trunks {a vss vgf}
set ports {a b vgf vss}
set labelled {}

load pz_network
units internal
snap internal
set x0 [expr {[llength $trunks] * $kpitch + 3.0}]
set i 0
foreach net $trunks { set kx($net) [expr {1.0 + $i * $kpitch}]; incr i }
set vias {}
set terms {}
set wells {}

# Plate trunks beside the units, so that the plate lines stay short
# Lines of 110 um to the edge trunks, each between two vss lines, put about 200 fF
# on a and on b to vss and added 2 ns to the channel's peaking time.
set plate_trunks {a vss b}
set plate_vias {}

# One row as the CSA core's feedback row: stack, unit, mirrored unit, stack.
# Every unit then has Cf's neighbours, stack end and m3 lead on one side and
# the twin's bottom-plate contact on the other, so its plate fringe is Cf's.
proc unit_row {row cy} {
    global rst_w rst_l rst_segs cf_side x0 terms vias kx unit_left plate_trunks plate_vias mx

    # Stacks run a to b towards the units, so b meets the bottom plates
    set sn [list a]; set sp [list bp]
    for {set k 1} {$k < $rst_segs} {incr k} { lappend sn s${row}n$k; lappend sp s${row}p[expr {$rst_segs - $k}] }
    lappend sn bn; lappend sp ap
    set g [lrepeat $rst_segs vgf]
    set x [expr {[mos XS${row}N sky130_fd_pr__nfet_01v8 $rst_w $rst_l $sn $g "" $x0 $cy] + 1.5}]
    set b [place XC${row}N sky130_fd_pr__cap_mim_m3_1 $x $cy [list w $cf_side l $cf_side]]
    set unit_left [lindex $b 0]
    set i 0
    foreach net $plate_trunks { set mx($net) [expr {$unit_left - 4.8 + $i * 0.9}]; incr i }
    set cn [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set cw [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set x [expr {[lindex $b 2] + 4.0}]
    set b [place XC${row}P sky130_fd_pr__cap_mim_m3_1 $x $cy [list w $cf_side l $cf_side]]
    select cell XC${row}P
    sideways
    select clear
    set cp [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set x [expr {[lindex $b 2] + 1.5}]
    mos XS${row}P sky130_fd_pr__nfet_01v8 $rst_w $rst_l $sp $g "" $x $cy

    # Tie the substrate to vss at the first stack's guard ring
    via1 $x0 [expr {$cy - 0.75}]
    track vss [expr {$cy - 0.75}] $x0

    # Send the stack ends beside the units to the bottom plates, then the plates to their trunks
    set ax [plate_ends $cy $cn $cw $cp bn bp ap a]
    return [plate_lines $cy $cn $cp $cf_side $ax {a b b a} mx plate_vias]
}

# Draw the rows, each clear of the one below by the halo
# Place drops each device at y = 0 before moving it, and a drop point inside an
# existing instance returns the top cell's box, so the rows start a halo above it.
set top 0.0
for {set row 0} {$row < $rows} {incr row} {
    set cy [expr {$top + $halo + $cf_side / 2.0 + 0.2}]
    set top [unit_row $row $cy]
}

# Centring unit above the rows, in the first units' column and orientation, with
# Cf's leads: b on m3 into the bottom plate's left edge, a, vss and b lines on m4
set cy [expr {$top + $halo + $trim_side / 2.0 + 0.2}]
set b [place XCT sky130_fd_pr__cap_mim_m3_1 $unit_left $cy [list w $trim_side l $trim_side]]
set left [lindex $b 0]
set plate_x [expr {$left + ([lindex $b 3] - [lindex $b 1]) / 2.0}]
set contact_x [expr {[lindex $b 2] - 0.26}]
set to [expr {$left - 0.6}]
rect m2 [expr {$mx(b) - 0.2}] [expr {$cy - 0.18}] [expr {$to + 0.13}] [expr {$cy + 0.18}]
lappend plate_vias [list b $cy 2]
via2 $to $cy
rect m3 [expr {$to - 0.2}] [expr {$cy - 0.2}] [expr {$left + 0.4}] [expr {$cy + 0.2}]
set top [expr {$cy + $trim_side / 2.0 + 3.0}]
set i 0
foreach {net x} [list a $plate_x vss [expr {$contact_x - 1.03}] b $contact_x] {
    set yl [expr {$top + $i * 1.2}]
    if {$net ne "vss"} { rect m4 [expr {$x - 0.3}] [expr {$cy + 1.0}] [expr {$x + 0.3}] [expr {$yl + 0.3}] }
    rect m4 [expr {$mx($net) - 0.3}] [expr {$yl - 0.3}] [expr {$x + 0.3}] [expr {$yl + 0.3}]
    lappend plate_vias [list $net $yl 3]
    incr i
}

# Join the plate trunks of vss and a to the edge trunks above the centring unit
# The two joins run 3 um apart to keep 110 um of a off vss.
foreach {net rise} {vss 1.2 a 3.0} {
    set yl [expr {$yl + $rise}]
    rect m4 [expr {$kx($net) - 0.3}] [expr {$yl - 0.3}] [expr {$mx($net) + 0.3}] [expr {$yl + 0.3}]
    lappend vias [list $net $yl 3]
    lappend plate_vias [list $net $yl 3]
}

# Plate trunks on m3, with the b port's label
foreach net $plate_trunks { set lo($net) 1e9; set hi($net) -1e9 }
foreach v $plate_vias {
    lassign $v net y kind
    set lo($net) [expr {min($lo($net), $y)}]
    set hi($net) [expr {max($hi($net), $y)}]
    if {$kind == 2} { via2 $mx($net) $y } else { via3 $mx($net) $y }
}
foreach net $plate_trunks {
    set xa [expr {$mx($net) - $kwidth / 2}]
    set xb [expr {$mx($net) + $kwidth / 2}]
    rect m3 $xa [expr {$lo($net) - 0.3}] $xb [expr {$hi($net) + 0.3}]
}
set yc [expr {$lo(b) + 0.3}]
box values [g5 [expr {$mx(b) - $kwidth / 2}]]um [g5 [expr {$yc - 0.2}]]um [g5 [expr {$mx(b) + $kwidth / 2}]]um [g5 [expr {$yc + 0.2}]]um
label b c m3
port make

# Trunks, with labels on the ports
draw_trunks

# Write the GDS
select top cell
file mkdir build/layout
gds write build/layout/pz_network.gds
units microns
puts "pz_network: [box values]"
quit -noprompt
