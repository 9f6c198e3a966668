set sa_gds [expr {[info exists env(SA_GDS)] ? $env(SA_GDS) : "switch_array.gds"}]

# SIZES
# cell pitch: two SW1 islands (17.03 um each) with 1.2 um of n-well between islands, also between cells
set P 36.46
set H 40.0
set NCELL 14
# unit switch: fingers of 6 um at L = 0.15 (the schematic's wf and L)
set WF 6
set LG 0.15
# gate and body resistors, res_high_po w = 0.35: l = 105 / nf and 192 / nf um on the 5 nm grid
# (spice/switch_array.spice carries the same l values)
set RG1 3.28
set RB1 6.0
set RG2 2.19
set RB2 4.0
# island centres (x) and rows (y)
set XA 9.115
set XB [expr {$P - 9.115}]
set XM [expr {$P / 2.0}]
# deep n-well bottom and top edge; islands 1.6 um inside it; 1.2 um of n-well between the rows
set YD0 18.19
set YM [expr {$YD0 + 1.6 + 4.05}]
set Y1 [expr {$YM + 4.05 + 1.2 + 4.05}]
set YD1 [expr {$Y1 + 4.05 + 1.6}]
# resistor band: every resistor's lower contact starts at YRB; VSS bus and pins below
set YRB 2.2
set VSS_Y0 1.7
set VSS_Y1 4.7
# route columns (x, from the cell's left edge): gate and body of SW1a, SW2, SW1b
set HR1 8.25
set HR2 12.09
set XGA [expr {$XA - $HR1}]
set XBA [expr {$XA - 7.0}]
set XGM [expr {$XM - $HR2}]
set XBM [expr {$XM + $HR2 - 0.8}]
set XBB [expr {$XB + 7.0}]
set XGB [expr {$XB + $HR1}]

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# THE UNIT CELL (and its dummy)
proc draw_cell {dummy} {
    global P H XA XB XM YM Y1 YD0 YD1 YRB VSS_Y0 VSS_Y1 RG1 RB1 RG2 RB2
    global XGA XBA XGM XBM XBB XGB
    # n-well over the cell's part of the deep n-well; the islands are painted over it
    R nwell 0 $YD0 $P $YD1
    bulk_switch $XA $Y1 32 -1 -7.0 $dummy
    bulk_switch $XB $Y1 32 +1 7.0 $dummy
    bulk_switch $XM $YM 48 -1 [expr {12.09 - 0.8}] $dummy

    # METAL3
    # line risers: 4 um wide from the drain straps' metal3 to the line edge
    R m3 [expr {$XA - 2}] [expr {$Y1 + 1.975}] [expr {$XA + 2}] $H
    R m3 [expr {$XB - 2}] [expr {$Y1 + 1.975}] [expr {$XB + 2}] $H
    # M: the two SW1 source straps joined across the n-well, and an 8 um stem to SW2's drain strap
    R m3 [expr {$XA - 7.6}] [expr {$Y1 - 2.775}] [expr {$XB + 7.6}] [expr {$Y1 - 0.475}]
    R m3 [expr {$XM - 4}] [expr {$YM + 0.475}] [expr {$XM + 4}] [expr {$Y1 - 0.475}]
    # VSS: an 8 um stem from SW2's source strap down to the bus
    R m3 [expr {$XM - 4}] $VSS_Y0 [expr {$XM + 4}] [expr {$YM - 0.475}]
    # the VSS bus, abutting from cell to cell
    R m3 0 $VSS_Y0 $P $VSS_Y1
    if {$dummy} {
        # dummy: every metal3 piece on VSS (close the gaps between drain, source and stem)
        R m3 [expr {$XA - 2}] [expr {$Y1 - 0.6}] [expr {$XA + 2}] [expr {$Y1 + 2.1}]
        R m3 [expr {$XB - 2}] [expr {$Y1 - 0.6}] [expr {$XB + 2}] [expr {$Y1 + 2.1}]
        R m3 [expr {$XM - 4}] [expr {$YM - 0.6}] [expr {$XM + 4}] [expr {$YM + 0.6}]
    }

    # SUBSTRATE TAP
    set yt0 17.0
    set yt1 17.17
    bx 0.3 $yt0 [expr {$P - 0.3}] $yt1
    sky130::subconn_draw
    mcon [expr {$XM - 3}] $yt0 [expr {$XM + 3}] $yt1
    via1 [expr {$XM - 3}] 16.955 [expr {$XM + 3}] 17.215
    via2 [expr {$XM - 3}] 16.945 [expr {$XM + 3}] 17.225

    # RESISTORS
    set tga [hpo $XGA $YRB $RG1 $dummy]
    set tba [hpo $XBA $YRB $RB1 $dummy]
    set tgm [hpo $XGM $YRB $RG2 $dummy]
    set tbm [hpo $XBM $YRB $RB2 $dummy]
    set tbb [hpo $XBB $YRB $RB1 $dummy]
    set tgb [hpo $XGB $YRB $RG1 $dummy]
    # routes from the islands (gate joiners, body vias) down to the resistors' top contacts
    set ysw1 [expr {$Y1 - 3.46}]
    set ysw1b [expr {$Y1 - 3.935}]
    set ysw2 [expr {$YM - 3.46}]
    set ysw2b [expr {$YM - 3.935}]
    foreach {x ytop yres} [list $XGA $ysw1 $tga $XBA $ysw1b $tba $XGM $ysw2 $tgm \
                               $XBM $ysw2b $tbm $XBB $ysw1b $tbb $XGB $ysw1 $tgb] {
        set yv0 [expr {$yres - 1.2}]
        set yv1 [expr {$yres - 0.4}]
        via1 [expr {$x - 0.13}] $yv0 [expr {$x + 0.13}] $yv1
        route $x $ytop $yv0
    }
    # bottoms
    set yb0 [expr {$YRB + 0.4}]
    set yb1 [expr {$YRB + 1.0}]
    if {!$dummy} {
        # body resistors to the VSS bus
        foreach x [list $XBA $XBM $XBB] {
            via1 [expr {$x - 0.13}] $yb0 [expr {$x + 0.13}] $yb1
            via2 [expr {$x - 0.14}] $yb0 [expr {$x + 0.14}] $yb1
        }
        # G1: both SW1 gate resistors on one metal1 link under the bus, pinned at x = 12
        foreach x [list $XGA $XGB] {
            R m1 [expr {$x - 0.125}] 0.7 [expr {$x + 0.125}] [expr {$YRB + 0.1}]
        }
        R m1 [expr {$XGA - 0.2}] 0.7 [expr {$XGB + 0.2}] 1.1
        via1 11.85 0.75 12.15 1.05
        via2 11.86 0.76 12.14 1.04
        R m3 11.5 0 12.5 1.065
        # G2: SW2's gate resistor down on metal2 across the link, pinned below it
        via1 [expr {$XGM - 0.13}] $yb0 [expr {$XGM + 0.13}] $yb1
        route $XGM $yb1 0.25
        via2 [expr {$XGM - 0.14}] 0.3 [expr {$XGM + 0.14}] 0.58
        R m3 [expr {$XGM - 0.5}] 0 [expr {$XGM + 0.5}] 0.605
    } else {
        # dummy: the poly dummies hang from their routes, which land on the VSS bus
        foreach {x ytop yres} [list $XGA $ysw1 $tga $XBA $ysw1b $tba $XGM $ysw2 $tgm \
                                   $XBM $ysw2b $tbm $XBB $ysw1b $tbb $XGB $ysw1 $tgb] {
            set xo [expr {$x + 0.5}]
            R m2 [expr {$x - 0.15}] [expr {$yres - 1.2}] [expr {$xo + 0.15}] [expr {$yres - 0.9}]
            route $xo [expr {$yres - 0.9}] [expr {$VSS_Y0 + 0.3}]
            via2 [expr {$xo - 0.14}] [expr {$VSS_Y0 + 0.4}] [expr {$xo + 0.14}] [expr {$VSS_Y0 + 1.0}]
        }
    }
}

# DEVICE CELLS
# The kit's generators draw at the origin of the cell being edited: each device gets a cell of its
# own, placed by its origin.
proc rescell {l} { return "switch_array_rhpo_[string map {. p} [fmt $l]]" }
proc moscell {nf} { return "switch_array_nf$nf" }
proc make_devices {} {
    global RG1 RB1 RG2 RB2
    foreach nf {32 48} { draw_mos_cell [moscell $nf] $nf }
    foreach l [list $RG1 $RB1 $RG2 $RB2] { draw_res_cell [rescell $l] $l }
}

# BUILD
drc off
snap internal
make_devices
load switch_array_cell -force
draw_cell 0
save switch_array_cell
load switch_array_dummy -force
draw_cell 1
save switch_array_dummy

load switch_array -force
# dummy, 14 cells, dummy: one pitch, one orientation
set W [expr {($NCELL + 2) * $P}]
for {set i 0} {$i < $NCELL + 2} {incr i} {
    set name [expr {($i == 0 || $i == $NCELL + 1) ? "switch_array_dummy" : "switch_array_cell"}]
    getcell $name child 0 0 parent [fmt [expr {$i * $P}]]um 0um
    if {$i == 0} { set id dummy_l } elseif {$i == $NCELL + 1} { set id dummy_r } else { set id c[expr {$i - 1}] }
    identify $id
}
# the deep n-well: one for the row, 1.6 um past the dummies' outer islands, with its n-well ring and
# n+ tap ring (the generator's); metal1 over the tap ring all round (VDD)
bx -1.0 $YD0 [expr {$W + 1.0}] $YD1
sky130::deep_nwell_draw
# (the generator's tap ring runs 0.03 um outside the deep n-well's edge)
set rb [expr {$YD0 - 0.03}]
set rt [expr {$YD1 + 0.03}]
set rl -1.03
set rr [expr {$W + 1.03}]
mcon -0.5 [expr {$rb - 0.085}] [expr {$W + 0.5}] [expr {$rb + 0.085}]
mcon -0.5 [expr {$rt - 0.085}] [expr {$W + 0.5}] [expr {$rt + 0.085}]
mcon [expr {$rl - 0.085}] [expr {$YD0 + 0.5}] [expr {$rl + 0.085}] [expr {$YD1 - 0.5}]
mcon [expr {$rr - 0.085}] [expr {$YD0 + 0.5}] [expr {$rr + 0.085}] [expr {$YD1 - 0.5}]
R m1 [expr {$rl - 0.145}] [expr {$rb - 0.145}] [expr {$rr + 0.145}] [expr {$rb + 0.145}]
R m1 [expr {$rl - 0.145}] [expr {$rt - 0.145}] [expr {$rr + 0.145}] [expr {$rt + 0.145}]
R m1 [expr {$rl - 0.145}] [expr {$rb - 0.145}] [expr {$rl + 0.145}] [expr {$rt + 0.145}]
R m1 [expr {$rr - 0.145}] [expr {$rb - 0.145}] [expr {$rr + 0.145}] [expr {$rt + 0.145}]

# PORTS, IN THE SCHEMATIC's order
set idx 0
proc pin {name layer x0 y0 x1 y1} {
    global idx
    bx $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr idx]
}
for {set i 0} {$i < $NCELL} {incr i} {
    set ox [expr {($i + 1) * $P}]
    pin A$i m3 [expr {$ox + $XA - 1}] [expr {$H - 1}] [expr {$ox + $XA + 1}] $H
}
for {set i 0} {$i < $NCELL} {incr i} {
    set ox [expr {($i + 1) * $P}]
    pin B$i m3 [expr {$ox + $XB - 1}] [expr {$H - 1}] [expr {$ox + $XB + 1}] $H
}
for {set i 0} {$i < $NCELL} {incr i} {
    set ox [expr {($i + 1) * $P}]
    pin G1_$i m3 [expr {$ox + 11.5}] 0 [expr {$ox + 12.5}] 0.6
}
for {set i 0} {$i < $NCELL} {incr i} {
    set ox [expr {($i + 1) * $P}]
    pin G2_$i m3 [expr {$ox + $XGM - 0.5}] 0 [expr {$ox + $XGM + 0.5}] 0.6
}
# island bodies: on their metal2 routes just above the body resistors
foreach {pfx xb} [list PA $XBA PB $XBB PM $XBM] {
    for {set i 0} {$i < $NCELL} {incr i} {
        set ox [expr {($i + 1) * $P}]
        pin $pfx$i m2 [expr {$ox + $xb - 0.15}] 16.4 [expr {$ox + $xb + 0.15}] 16.6
    }
}
pin VDD m1 [expr {$rl - 0.145}] [expr {$YD0 + 2}] [expr {$rl + 0.145}] [expr {$YD0 + 3}]
pin VSS m3 0 $VSS_Y0 1 $VSS_Y1
save switch_array
gds write $sa_gds
puts "switch_array: wrote $sa_gds"
quit -noprompt
