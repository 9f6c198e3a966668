set ln_gds [expr {[info exists env(LN_GDS)] ? $env(LN_GDS) : "line_node.gds"}]

# SIZES
# width along the line: the switch array's cell pitch, so one tile sits beside each array cell
set P 36.46
# node MIM side, centred on the section bench; the half node has half the area, but not under the
# generator's 2 um minimum
set S_NODE 3.4
# fingers of 1 x 0.18 um in each varactor of the pair; the half node has half
set NV 270
set WV 1.0
set LV 0.18
# columns (fingers a row) of each array; the rows follow, 10 in the full node and 5 in the half
set NF_ROW 27
# The N metal over the n-well is kept down three ways. Only every other poly contact row gets a
# metal1 gate bar: the poly fingers run unbroken through the array, so each gate still has a
# contact at one end. The N spine (metal2) stands outside the well, left of it. The well straps
# leave the rows to the right, away from the bars, so that N and W metal never overlap.
# the generator's finger pitch (x) and row pitch (y) with shared contacts
set FX 0.86
set FY 1.55
# between the two arrays' outlines, poly.2 and met1.2 with the generator's surround
set GAP 0.3
# well resistor, res_high_po w = 0.35, l = 107 um as four straight pieces of 26.75 um in series
set RL 26.75
set NR 4
# resistor pitch: 2.2 um keeps the 1.27 um wide rpm openings 0.93 um apart (rpm.2 asks 0.84)
set RX 2.2
# connection edge: a 4 um metal3 stub at the array's line A riser (x = 9.115); mirror for line B
set XC 9.115
# bands (y): metal4 line bus, n-well bottom, node MIM bottom
set BUS_Y0 0.6
set BUS_Y1 2.6
set YW0 4.635
set YM0 3.4
# spines (x centres): N on metal2, VSS on metal1, both left of the n-well
set XN 0.55
set XS 1.2
# n-well left edge; column B (node MIM and resistors) starts at XB0
set XW0 1.45
set XB0 26.8

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
# The generators draw at the origin of the cell being edited: each device gets a cell of its own.
proc mimcell {side} { return [draw_mim_cell "line_node_mim_[string map {. p} [fmt $side]]" $side] }

# One array: rows share their poly contacts (poverlap) and fingers their n+ contacts. dev_sub_dist 0
# keeps the fingers in one n-well; the generator's default gives each finger its own.
proc varcell {rows} {
    global NF_ROW WV LV
    set name "line_node_var_$rows"
    load $name -force
    set p [sky130::sky130_fd_pr__cap_var_lvt_defaults]
    dict set p w $WV
    dict set p l $LV
    dict set p nf $NF_ROW
    dict set p m $rows
    dict set p guard 0
    dict set p poverlap 1
    dict set p dev_sub_dist 0
    dict set p dev_sub_space 0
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

# GATE BARS
# Metal1 bars on the odd poly contact rows of an array centred at (cx, cy), out to xend on the
# left. The even rows keep the generator's small pads, grown to metal1's minimum area (met1.6).
proc gate_bars {cx cy rows xend} {
    global NF_ROW FX FY
    set xp0 [expr {$cx - ($NF_ROW - 1) * $FX / 2.0}]
    set xp1 [expr {$cx + ($NF_ROW - 1) * $FX / 2.0}]
    set bars {}
    for {set j 0} {$j <= $rows} {incr j} {
        set yc [expr {$cy + ($j - $rows / 2.0) * $FY}]
        if {$j % 2 == 1} {
            R m1 $xend [expr {$yc - 0.115}] [expr {$xp1 + 0.145}] [expr {$yc + 0.115}]
            lappend bars $yc
        } else {
            for {set i 0} {$i < $NF_ROW} {incr i} {
                set xp [expr {$xp0 + $i * $FX}]
                R m1 [expr {$xp - 0.145}] [expr {$yc - 0.145}] [expr {$xp + 0.145}] [expr {$yc + 0.145}]
            }
        }
    }
    return $bars
}

# WELL STRAPS
# Each row's metal1 plate (the generator's, over the n+ contacts) runs right to the W spine at xw.
proc well_straps {cx cy rows xw} {
    global NF_ROW FX FY
    set xe [expr {$cx + $NF_ROW * $FX / 2.0}]
    for {set j 0} {$j < $rows} {incr j} {
        set yr [expr {$cy + ($j - ($rows - 1) / 2.0) * $FY}]
        R m1 $xe [expr {$yr - 0.2}] [expr {$xw + 0.2}] [expr {$yr + 0.2}]
        via1 [expr {$xw - 0.13}] [expr {$yr - 0.13}] [expr {$xw + 0.13}] [expr {$yr + 0.13}]
    }
}

# ONE TILE
# share is 1 for the full node and 0.5 for the half node (A0, B0).
proc draw_tile {cell share} {
    global P S_NODE NV NF_ROW FX FY GAP NR RX XC BUS_Y0 BUS_Y1 YW0 YM0 XN XS XW0 XB0 RL

    set nv [expr {int(round($NV * $share))}]
    if {$nv % $NF_ROW != 0} { error "$cell: $nv fingers do not fill rows of $NF_ROW" }
    set rows [expr {$nv / $NF_ROW}]
    # (the MIM generator rounds the side to 0.01 um)
    set s_node [expr {max(2.0, [grid [expr {$S_NODE * sqrt($share)}] 0.01])}]
    set vcell [varcell $rows]
    set ncell [mimcell $s_node]
    set rcell [rescell]
    lassign [halfsize $ncell] hxn hyn
    lassign [halfsize $vcell] hxv hyv

    load $cell -force

    # PAIR
    # VSS side below, line side above. Poly ends 0.165 um past the outer contact rows; the well
    # stands 0.16 um beyond them (varac.5 asks 0.15).
    set hdx $hxv
    set cx [expr {$XW0 + $hdx}]
    set y_vss [expr {$YW0 + 0.325 + $rows * $FY / 2.0}]
    set y_line [expr {$y_vss + 2 * $hyv + $GAP}]
    set yw1 [expr {$y_line + $rows * $FY / 2.0 + 0.325}]
    foreach y [list $y_vss $y_line] {
        at $cx $y
        getcell $vcell child 0 0 parent [fmt $cx]um [fmt $y]um
    }
    R nwell $XW0 $YW0 [expr {$cx + $hdx}] $yw1
    set xw [expr {$cx + $NF_ROW * $FX / 2.0 + 0.5}]
    well_straps $cx $y_vss $rows $xw
    well_straps $cx $y_line $rows $xw

    # N: bars of the line side to the spine, spine down to the metal4 bus, the bus with its two
    # landings, the stub to the array
    set bars [gate_bars $cx $y_line $rows [expr {$XN - 0.2}]]
    foreach yb $bars {
        R m1 [expr {$XN - 0.2}] [expr {$yb - 0.2}] [expr {$XN + 0.2}] [expr {$yb + 0.2}]
        via1 [expr {$XN - 0.13}] [expr {$yb - 0.13}] [expr {$XN + 0.13}] [expr {$yb + 0.13}]
    }
    R m2 [expr {$XN - 0.2}] 0.9 [expr {$XN + 0.2}] [expr {[lindex $bars end] + 0.2}]
    R m2 [expr {$XN - 0.2}] 0.9 [expr {$XN + 0.7}] 2.3
    via2 [expr {$XN - 0.1}] 1.0 [expr {$XN + 0.6}] 2.2
    R m3 [expr {$XN - 0.2}] 0.9 [expr {$XN + 0.7}] 2.3
    via3 [expr {$XN - 0.1}] 1.0 [expr {$XN + 0.6}] 2.2
    R m4 0.35 $BUS_Y0 [expr {$P - 0.35}] $BUS_Y1
    R m3 [expr {$XC - 2}] 0 [expr {$XC + 2}] $BUS_Y1
    via3 [expr {$XC - 1.8}] [expr {$BUS_Y0 + 0.2}] [expr {$XC + 1.8}] [expr {$BUS_Y1 - 0.2}]

    # VSS: bars of the VSS side to a metal1 spine, down to a substrate tap under the well, up to a
    # metal3 strip, on to the node MIM
    set vbars [gate_bars $cx $y_vss $rows [expr {$XS - 0.15}]]
    set yrg [expr {$YW0 - 0.735}]
    R m1 [expr {$XS - 0.15}] [expr {$yrg - 0.2}] [expr {$XS + 0.15}] [expr {[lindex $vbars end] + 0.115}]
    bx [expr {$XS - 0.15}] [expr {$yrg - 0.085}] [expr {$cx + 6}] [expr {$yrg + 0.085}]
    sky130::subconn_draw
    mcon [expr {$XS - 0.1}] [expr {$yrg - 0.085}] [expr {$cx + 5.8}] [expr {$yrg + 0.085}]
    R m1 [expr {$XS - 0.15}] [expr {$yrg - 0.2}] [expr {$cx + 5.9}] [expr {$yrg + 0.2}]
    via1 [expr {$cx - 3}] [expr {$yrg - 0.13}] [expr {$cx + 5.8}] [expr {$yrg + 0.13}]
    via2 [expr {$cx - 3}] [expr {$yrg - 0.14}] [expr {$cx + 5.8}] [expr {$yrg + 0.14}]
    R m3 [expr {$cx - 3.2}] 3.3 [expr {$XB0 + 1.0}] [expr {$yrg + 0.45}]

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

    # W: spine over both arrays' straps, across to the resistor; VB end to the tile's right edge
    set yw_lo [expr {min($y_vss - ($rows - 1) * $FY / 2.0, $yr_b + 0.4) - 0.2}]
    set yw_hi [expr {max($y_line + ($rows - 1) * $FY / 2.0, $yr_b + 1.1) + 0.2}]
    R m2 [expr {$xw - 0.2}] $yw_lo [expr {$xw + 0.2}] $yw_hi
    R m2 [expr {$xw - 0.2}] [expr {$yr_b + 0.4}] [expr {$xr0 + 0.2}] [expr {$yr_b + 1.1}]
    R m2 [expr {$xr1 - 0.2}] [expr {$yr_b + 0.4}] [expr {$P - 0.3}] [expr {$yr_b + 1.1}]

    # PORTS, IN THE SCHEMATIC'S ORDER
    set idx 0
    foreach {name layer x0 y0 x1 y1} [list \
        N m4 0.35 $BUS_Y0 2.35 $BUS_Y1 \
        VB m2 [expr {$P - 1.0}] [expr {$yr_b + 0.4}] [expr {$P - 0.3}] [expr {$yr_b + 1.1}] \
        W m2 [expr {$xw - 0.2}] [expr {$yw_hi - 1.0}] [expr {$xw + 0.2}] $yw_hi \
        VSS m3 [expr {$cx - 3.2}] 3.3 [expr {$cx - 2.2}] [expr {$yrg + 0.45}]] {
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

    set wx [expr {2 * $hdx}]
    set wy [expr {$yw1 - $YW0}]
    puts [format "%s: %d + %d fingers as 2 x %d rows of %d, n-well %.3f um2, %.3f um, tile %.2f x %.2f um" \
        $cell $nv $nv $rows $NF_ROW [expr {$wx * $wy}] [expr {2 * ($wx + $wy)}] $P \
        [expr {max($yw1, $yr_t) + 0.3}]]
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
