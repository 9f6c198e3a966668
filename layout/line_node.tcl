set ln_gds [expr {[info exists env(LN_GDS)] ? $env(LN_GDS) : "line_node.gds"}]

# SIZES
# width along the line: the switch array's cell pitch, so one tile sits beside each array cell
set P 36.46
# node MIM side (trombone_s), re-centred on the section bench; the half node has half the area
set S_NODE 3.3
# varactor: 126 fingers of 1 x 0.18 um (trombone_nv), 9 to a row so that the block fits the pitch
set NV 108
set NF_ROW 9
set WV 1.0
set LV 0.18
# well decoupling MIM side (trombone_sd), about 11 times the varactor
set S_DEC 26.0
# well resistor, res_high_po w = 0.35, l = 107 um as four straight pieces of 26.75 um in series
set RL 26.75
set NR 4
# resistor pitch: 2.2 um keeps the 1.27 um wide rpm openings 0.93 um apart (rpm.2 asks 0.84)
set RX 2.2
# connection edge: a 4 um metal3 stub at the array's line A riser (x = 9.115); mirror for line B
set XC 9.115
# the generator's varactor finger pitch (x) and row pitch (y)
set FX 2.78
set FY 3.18
# varactor block outline (where the generator's ring would stand) from the outer finger's centre
set RING_X 1.125
set RING_Y 1.325
# bands (y): metal4 line bus, varactor block bottom, column B devices
set BUS_Y0 0.6
set BUS_Y1 2.6
set YV0 4.4
set YM0 3.4
# varactor block centre (x): N spine 0.35 um from the tile's left edge
set CXV 13.45
# left edge of column B (node MIM and resistors), right of the W spine
set XB0 26.8

# HELPERS
proc fmt {v} { return [format %.3f $v] }
proc grid {v {step 0.005}} { return [expr {round($v / $step) * $step}] }
proc bx {x0 y0 x1 y1} {
    box values [fmt $x0]um [fmt $y0]um [fmt $x1]um [fmt $y1]um
}
proc R {layer x0 y0 x1 y1} {
    bx $x0 $y0 $x1 $y1
    paint $layer
}
proc via1 {x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; sky130::via1_draw }
proc via2 {x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; sky130::via2_draw }
proc via3 {x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; sky130::via3_draw }
proc mcon {x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; sky130::mcon_draw }
proc at {x y} { bx $x $y $x $y }

# half width and half height (um) of a device cell, from its bounding box
proc halfsize {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set u [expr {[cif scale out] * 1.0}]
    return [list [grid [expr {($x1 - $x0) * $u / 2.0}]] [grid [expr {($y1 - $y0) * $u / 2.0}]]]
}

# DEVICE CELLS
# The generators draw at the origin of the cell being edited: each device gets a cell of its own.
proc mimcell {side} {
    set name "line_node_mim_[string map {. p} [fmt $side]]"
    load $name -force
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w [fmt $side]
    dict set p l [fmt $side]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name
    return $name
}
proc varcell {rows} {
    global NF_ROW WV LV
    set name "line_node_var_$rows"
    load $name -force
    set p [sky130::sky130_fd_pr__cap_var_lvt_defaults]
    dict set p w $WV
    dict set p l $LV
    dict set p nf $NF_ROW
    dict set p m $rows
    # no ring: the tile draws one n-well over the block and its own substrate tap below it
    dict set p guard 0
    sky130::sky130_fd_pr__cap_var_lvt_draw $p
    save $name
    return $name
}
proc rescell {} {
    global RL
    set name "line_node_rhpo"
    load $name -force
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $RL
    dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    save $name
    return $name
}

# ONE TILE
# share is 1 for the full node and 0.5 for the half node (A0, B0).
proc draw_tile {cell share} {
    global P S_NODE NV NF_ROW S_DEC NR RX XC FX FY RING_X RING_Y BUS_Y0 BUS_Y1 YV0 YM0 CXV XB0 RL

    set rows [expr {int(round($NV * $share)) / $NF_ROW}]
    # (the MIM generator rounds the side to 0.01 um)
    set s_node [grid [expr {$S_NODE * sqrt($share)}] 0.01]
    set s_dec [grid [expr {$S_DEC * sqrt($share)}] 0.01]
    set vcell [varcell $rows]
    set ncell [mimcell $s_node]
    set dcell [mimcell $s_dec]
    set rcell [rescell]
    lassign [halfsize $ncell] hxn hyn
    lassign [halfsize $dcell] hxd hyd

    load $cell -force

    # VARACTOR BLOCK
    set ring_hy [expr {($rows - 1) * $FY / 2.0 + $RING_Y}]
    set ring_hx [expr {($NF_ROW - 1) * $FX / 2.0 + $RING_X}]
    set cy [expr {$YV0 + $ring_hy}]
    set yvt [expr {$YV0 + 2 * $ring_hy}]
    at $CXV $cy
    getcell $vcell child 0 0 parent [fmt $CXV]um [fmt $cy]um
    set xn [expr {$CXV - $ring_hx - 0.655}]
    set xw [expr {$CXV + $ring_hx + 0.655}]
    set xf0 [expr {$CXV - ($NF_ROW - 1) * $FX / 2.0}]
    set xf1 [expr {$CXV + ($NF_ROW - 1) * $FX / 2.0}]
    for {set j 0} {$j < $rows} {incr j} {
        set yr [expr {$cy + ($j - ($rows - 1) / 2.0) * $FY}]
        # gates: metal1 bars over the poly contacts above and below the row, out to the N spine
        foreach sgn {1 -1} {
            set yb [expr {$yr + $sgn * 0.775}]
            R m1 [expr {$xn - 0.2}] [expr {$yb - 0.115}] [expr {$xf1 + 0.3}] [expr {$yb + 0.115}]
            R m1 [expr {$xn - 0.2}] [expr {$yb - 0.2}] [expr {$xn + 0.2}] [expr {$yb + 0.2}]
            via1 [expr {$xn - 0.13}] [expr {$yb - 0.13}] [expr {$xn + 0.13}] [expr {$yb + 0.13}]
        }
        # wells: a via1 on each finger's tap metal, a metal2 strap out to the W spine
        for {set i 0} {$i < $NF_ROW} {incr i} {
            set xf [expr {$xf0 + $i * $FX}]
            via1 [expr {$xf - 0.13}] [expr {$yr - 0.13}] [expr {$xf + 0.13}] [expr {$yr + 0.13}]
        }
        R m2 [expr {$xf0 - 0.3}] [expr {$yr - 0.2}] [expr {$xw + 0.2}] [expr {$yr + 0.2}]
    }
    set yr0 [expr {$cy - ($rows - 1) / 2.0 * $FY}]
    # one n-well over every finger: the generator's own wells stop 0.015 um past the poly contact
    # heads (varac.5 asks 0.15 um), and grown by that much they would sit under 1.27 um apart
    R nwell [expr {$xf0 - 0.755}] [expr {$yr0 - 1.09}] [expr {$xf1 + 0.755}] [expr {$yr0 + ($rows - 1) * $FY + 1.09}]

    # N: spine down to the metal4 bus, the bus with its two landings, the stub to the array
    R m2 [expr {$xn - 0.2}] 0.9 [expr {$xn + 0.2}] [expr {$yr0 + ($rows - 1) * $FY + 1.0}]
    R m2 [expr {$xn - 0.2}] 0.9 [expr {$xn + 0.7}] 2.3
    via2 [expr {$xn - 0.1}] 1.0 [expr {$xn + 0.6}] 2.2
    R m3 [expr {$xn - 0.2}] 0.9 [expr {$xn + 0.7}] 2.3
    via3 [expr {$xn - 0.1}] 1.0 [expr {$xn + 0.6}] 2.2
    R m4 0.35 $BUS_Y0 [expr {$P - 0.35}] $BUS_Y1
    R m3 [expr {$XC - 2}] 0 [expr {$XC + 2}] $BUS_Y1
    via3 [expr {$XC - 1.8}] [expr {$BUS_Y0 + 0.2}] [expr {$XC + 1.8}] [expr {$BUS_Y1 - 0.2}]

    # VSS: a substrate tap under the block, up to a metal3 strip, on to the node MIM
    set yrg [expr {$YV0 - 0.5}]
    bx [expr {$xf0 - 0.7}] [expr {$yrg - 0.085}] [expr {$xf1 + 0.7}] [expr {$yrg + 0.085}]
    sky130::subconn_draw
    mcon [expr {$CXV - 3}] [expr {$yrg - 0.085}] [expr {$CXV + 3}] [expr {$yrg + 0.085}]
    via1 [expr {$CXV - 3}] [expr {$yrg - 0.13}] [expr {$CXV + 3}] [expr {$yrg + 0.13}]
    via2 [expr {$CXV - 3}] [expr {$yrg - 0.14}] [expr {$CXV + 3}] [expr {$yrg + 0.14}]
    R m3 [expr {$CXV - 3.2}] 3.3 [expr {$XB0 + 1.0}] [expr {$yrg + 0.45}]

    # NODE MIM: top plate onto the bus
    set xnm [expr {$XB0 + $hxn}]
    set ynm [expr {$YM0 + $hyn}]
    at $xnm $ynm
    getcell $ncell child 0 0 parent [fmt $xnm]um [fmt $ynm]um
    R m4 [expr {$xnm - $hxn + 0.6}] [expr {$BUS_Y1 - 0.4}] [expr {$xnm + $hxn - 2.1}] [expr {$YM0 + 0.6}]

    # WELL RESISTOR: four pieces standing in column B, joined alternately at top and bottom
    set yr_b [expr {$YM0 + 2 * $hyn + 1.4}]
    set len [expr {$RL + 4.16}]
    set yr_t [expr {$yr_b + $len}]
    for {set k 0} {$k < $NR} {incr k} {
        set x [expr {$XB0 + 1.1 + $k * $RX}]
        at $x [expr {$yr_b + $len / 2.0}]
        getcell $rcell child 0 0 parent [fmt $x]um [fmt [expr {$yr_b + $len / 2.0}]]um
        if {$k < $NR - 1} {
            if {$k % 2 == 0} {
                R m1 [expr {$x - 0.125}] [expr {$yr_t - 1.3}] [expr {$x + $RX + 0.125}] [expr {$yr_t - 0.5}]
            } else {
                R m1 [expr {$x - 0.125}] [expr {$yr_b + 0.5}] [expr {$x + $RX + 0.125}] [expr {$yr_b + 1.3}]
            }
        }
    }
    set xr0 [expr {$XB0 + 1.1}]
    set xr1 [expr {$XB0 + 1.1 + ($NR - 1) * $RX}]
    foreach x [list $xr0 $xr1] {
        R m1 [expr {$x - 0.2}] [expr {$yr_b + 0.4}] [expr {$x + 0.2}] [expr {$yr_b + 1.1}]
        via1 [expr {$x - 0.13}] [expr {$yr_b + 0.5}] [expr {$x + 0.13}] [expr {$yr_b + 1.0}]
    }
    # W end to the W spine, VB end to the tile's right edge
    R m2 [expr {$xw - 0.2}] [expr {$yr_b + 0.4}] [expr {$xr0 + 0.2}] [expr {$yr_b + 1.1}]
    R m2 [expr {$xr1 - 0.2}] [expr {$yr_b + 0.4}] [expr {$P - 0.3}] [expr {$yr_b + 1.1}]

    # W: spine up past the block, across to a via stack under the decoupling MIM's top plate
    set yd0 [expr {max($yvt + 3.0, 0)}]
    set xdm [expr {0.3 + $hxd}]
    set ydm [expr {$yd0 + $hyd}]
    set xpad0 [expr {$xdm + $hxd - 3.3}]
    set xpad1 [expr {$xdm + $hxd - 2.1}]
    R m2 [expr {$xw - 0.2}] [expr {$yr0 - 0.2}] [expr {$xw + 0.2}] [expr {$yvt + 1.6}]
    R m2 $xpad0 [expr {$yvt + 0.6}] [expr {$xw + 0.2}] [expr {$yvt + 1.6}]
    via2 [expr {$xpad0 + 0.2}] [expr {$yvt + 0.7}] [expr {$xpad1 - 0.2}] [expr {$yvt + 1.5}]
    R m3 $xpad0 [expr {$yvt + 0.5}] $xpad1 [expr {$yvt + 1.7}]
    via3 [expr {$xpad0 + 0.2}] [expr {$yvt + 0.7}] [expr {$xpad1 - 0.2}] [expr {$yvt + 1.5}]
    R m4 [expr {$xpad0 - 0.1}] [expr {$yvt + 0.4}] [expr {$xpad1 + 0.1}] [expr {$yd0 + 0.6}]

    # DECOUPLING MIM, its bottom plate joined to VSS by a metal3 column in column B
    at $xdm $ydm
    getcell $dcell child 0 0 parent [fmt $xdm]um [fmt $ydm]um
    R m3 $XB0 $YM0 [expr {$XB0 + 0.9}] [expr {$yd0 + 1.5}]
    R m3 [expr {$xdm + $hxd - 0.5}] $yd0 [expr {$XB0 + 0.9}] [expr {$yd0 + 1.5}]

    # PORTS, IN THE SCHEMATIC'S ORDER
    set idx 0
    foreach {name layer x0 y0 x1 y1} [list \
        N m4 0.35 $BUS_Y0 2.35 $BUS_Y1 \
        VB m2 [expr {$P - 1.0}] [expr {$yr_b + 0.4}] [expr {$P - 0.3}] [expr {$yr_b + 1.1}] \
        W m2 [expr {$xw - 0.2}] [expr {$yvt + 0.6}] [expr {$xw + 0.2}] [expr {$yvt + 1.6}] \
        VSS m3 $XB0 [expr {$YM0 + 2 * $hyn + 1.0}] [expr {$XB0 + 0.9}] [expr {$YM0 + 2 * $hyn + 2.0}]] {
        bx $x0 $y0 $x1 $y1
        label $name c $layer
        port make [incr idx]
    }
    # the second landing and the stub carry the same net
    bx [expr {$P - 2.35}] $BUS_Y0 [expr {$P - 0.35}] $BUS_Y1
    label N c m4
    bx [expr {$XC - 1}] 0 [expr {$XC + 1}] 0.6
    label N c m3
    save $cell

    set wx [expr {$xf1 - $xf0 + 1.51}]
    set wy [expr {($rows - 1) * $FY + 2.18}]
    puts [format "%s: n-well %.3f um2, %.3f um, tile %.2f x %.2f um" $cell \
        [expr {$wx * $wy}] [expr {2 * ($wx + $wy)}] $P [expr {$yd0 + 2 * $hyd + 0.3}]]
}

# BUILD
drc off
snap internal
draw_tile line_node 1.0
draw_tile line_node_half 0.5
# one GDS for both tiles: a holder cell places them side by side
load line_node_tiles -force
getcell line_node child 0 0 parent 0um 0um
getcell line_node_half child 0 0 parent [fmt [expr {$P + 10}]]um 0um
save line_node_tiles
gds write $ln_gds
puts "line_node: wrote $ln_gds"
quit -noprompt
