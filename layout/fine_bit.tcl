set fb_gds [expr {[info exists env(FB_GDS)] ? $env(FB_GDS) : "fine_bit.gds"}]

# SIZES, ONE SET A BIT (spice/fine_bit11_core.spice and spice/fine_bit22_core.spice carry the same)
# nf1: bypass switch M1 (P to N), nf2: shunt switch M2 (Y to VSS), s: side of the MIM Cs (X to Y);
# res_high_po w = 0.35 lengths: rg1, rb1 gate and body of M1, rg2 = 96 / nf2, rb2 of M2, rbl Y to VSS
set BITS {
    fine_bit11_core {nf1 60 nf2 24 s 9.84 rg1 1.2 rb1 3.0 rg2 4.0 rb2 3.0 rbl 10.0}
    fine_bit22_core {nf1 60 nf2 32 s 13.57 rg1 1.2 rb1 3.0 rg2 3.0 rb2 3.0 rbl 10.0}
}
# fingers of 6 um at L = 0.15, as in the switch array
set WF 6
set LG 0.15
# resistor pitch in the block between the islands: 1.25 um, so that the 1.27 um rpm openings merge
set RX 1.25
# bands (y): resistors' lower contacts, the VSS bus (metal3) round them
set YRB 2.2
set VSS_Y0 1.7
set VSS_Y1 4.7
# the left edge of the deep n-well
set XD0 2.0

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# half width of an island (p-well, 0.18 um round the tap ring) and the x offset of its gate joiner
proc island_half {nf} { return [expr {($nf - 1) * 0.24 + 1.075}] }
proc joiner {nf} { return [expr {($nf - 1) * 0.24 + 0.81}] }

# DEVICE CELLS
# The kit's generators draw at the origin of the cell being edited: each device gets a cell of its
# own, placed by its origin.
proc moscell {nf} { return "fine_bit_nf$nf" }
proc rescell {l} { return "fine_bit_rhpo_[string map {. p} [fmt $l]]" }
proc mimcell {s} { return "fine_bit_mim_[string map {. p} [fmt $s]]" }
proc make_devices {} {
    global BITS
    set nfs {}
    set ls {}
    set ss {}
    foreach {cell b} $BITS {
        lappend nfs [dict get $b nf1] [dict get $b nf2]
        foreach k {rg1 rb1 rg2 rb2 rbl} { lappend ls [dict get $b $k] }
        lappend ss [dict get $b s]
    }
    foreach nf [lsort -unique -integer $nfs] { draw_mos_cell [moscell $nf] $nf }
    foreach l [lsort -unique -real $ls] { draw_res_cell [rescell $l] $l }
    foreach s [lsort -unique -real $ss] { draw_mim_cell [mimcell $s] $s }
}

# A resistor's top contact onto metal2 (via1 on its metal1), returning the via's lower y
proc res_top {x ytop} {
    via1 [expr {$x - 0.13}] [expr {$ytop - 1.2}] [expr {$x + 0.13}] [expr {$ytop - 0.4}]
    return [expr {$ytop - 1.2}]
}
# A resistor's lower contact onto metal3 (the VSS bus)
proc res_to_bus {x} {
    global YRB
    via1 [expr {$x - 0.13}] [expr {$YRB + 0.4}] [expr {$x + 0.13}] [expr {$YRB + 1.0}]
    via2 [expr {$x - 0.14}] [expr {$YRB + 0.4}] [expr {$x + 0.14}] [expr {$YRB + 1.0}]
}
# A resistor's lower contact down on metal2 across the bus to a metal3 pin pad at the cell's lower edge
proc res_to_pin {x} {
    global YRB
    via1 [expr {$x - 0.13}] [expr {$YRB + 0.4}] [expr {$x + 0.13}] [expr {$YRB + 1.0}]
    route $x [expr {$YRB + 1.0}] 0.25
    via2 [expr {$x - 0.14}] 0.3 [expr {$x + 0.14}] 0.58
    R m3 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 0.605
}

# ONE CORE
# Layout (x to the right): M1's island, 1.2 um of n-well, M2's island, in one deep n-well; P rises
# from M1's drain strap, N falls from its source strap, both the switch's width on metal3 and out of
# the well at once. The MIM stands above M2 with its bottom plate (Y) on M2's drain strap; X is its
# top plate (metal4). The resistors stand below the wells, between the islands, and Rbl right of
# the well; the VSS bus runs under them and up into M2's source strap.
proc draw_core {cell b} {
    global XD0 YRB VSS_Y0 VSS_Y1 RX
    set nf1 [dict get $b nf1]
    set nf2 [dict get $b nf2]
    set s [dict get $b s]
    set h1 [island_half $nf1]
    set h2 [island_half $nf2]
    set j1 [joiner $nf1]
    set j2 [joiner $nf2]

    # columns (x)
    set xa [expr {$XD0 + 1.6 + $h1}]
    set xm [expr {$xa + $h1 + 1.2 + $h2}]
    set xd1 [expr {$xm + $h2 + 1.6}]
    # the resistor block: Rb1, Rg1 (under M1's joiner), Rg2, Rb2 at RX pitch; Rbl right of the well
    set xg1 [expr {$xa + $j1}]
    set xb1 [expr {$xg1 - $RX}]
    set xg2 [expr {$xg1 + $RX}]
    set xb2 [expr {$xg1 + 2 * $RX}]
    set xbl [expr {$xd1 + 2.5}]
    # M2's joiner is on its left, above the gap: its route jogs onto Rg2's column
    set xj2 [expr {$xm - $j2}]

    # rows (y): resistor tops, the substrate tap strip 1 um above the block, the deep n-well 1.02 um
    # above the strip (as in the switch array), islands 1.6 um inside it
    set top 0
    foreach k {rg1 rb1 rg2 rb2} { set top [expr {max($top, $YRB + [dict get $b $k] + 4.16)}] }
    set yt0 [expr {$top + 1.0}]
    set yt1 [expr {$yt0 + 0.17}]
    set yd0 [expr {$yt1 + 1.02}]
    set yc [expr {$yd0 + 1.6 + 4.05}]
    set yd1 [expr {$yc + 4.05 + 1.6}]

    lassign [halfsize [mimcell $s]] hxc hyc
    load $cell -force

    # WELLS AND SWITCHES
    # n-well over the deep n-well; the islands are painted over it
    R nwell $XD0 $yd0 $xd1 $yd1
    # M1: gates joined on the right, body tap via RX left of the joiner
    bulk_switch $xa $yc $nf1 +1 [expr {$j1 - $RX}] 0
    # M2: gates joined on the left, body tap via over Rb2's column
    bulk_switch $xm $yc $nf2 -1 [expr {$xb2 - $xm}] 0
    bx $XD0 $yd0 $xd1 $yd1
    sky130::deep_nwell_draw
    # metal1 over the deep n-well's tap ring all round (VDD); the ring runs 0.03 um outside the edge
    set rb [expr {$yd0 - 0.03}]
    set rt [expr {$yd1 + 0.03}]
    set rl [expr {$XD0 - 0.03}]
    set rr [expr {$xd1 + 0.03}]
    mcon [expr {$XD0 + 0.5}] [expr {$rb - 0.085}] [expr {$xd1 - 0.5}] [expr {$rb + 0.085}]
    mcon [expr {$XD0 + 0.5}] [expr {$rt - 0.085}] [expr {$xd1 - 0.5}] [expr {$rt + 0.085}]
    mcon [expr {$rl - 0.085}] [expr {$yd0 + 0.5}] [expr {$rl + 0.085}] [expr {$yd1 - 0.5}]
    mcon [expr {$rr - 0.085}] [expr {$yd0 + 0.5}] [expr {$rr + 0.085}] [expr {$yd1 - 0.5}]
    R m1 [expr {$rl - 0.145}] [expr {$rb - 0.145}] [expr {$rr + 0.145}] [expr {$rb + 0.145}]
    R m1 [expr {$rl - 0.145}] [expr {$rt - 0.145}] [expr {$rr + 0.145}] [expr {$rt + 0.145}]
    R m1 [expr {$rl - 0.145}] [expr {$rb - 0.145}] [expr {$rl + 0.145}] [expr {$rt + 0.145}]
    R m1 [expr {$rr - 0.145}] [expr {$rb - 0.145}] [expr {$rr + 0.145}] [expr {$rt + 0.145}]

    # RF TERMINALS (metal3, the width of M1's straps, 1 um past the well's edge)
    set p0 [expr {[strip $xa $nf1 1] - 0.13}]
    set p1 [expr {[strip $xa $nf1 [expr {$nf1 - 1}]] + 0.13}]
    set n0 [expr {[strip $xa $nf1 0] - 0.13}]
    set n1 [expr {[strip $xa $nf1 $nf1] + 0.13}]
    set yp1 [expr {$yd1 + 1.0}]
    set yn0 [expr {$yd0 - 1.0}]
    R m3 $p0 [expr {$yc + 1.975}] $p1 $yp1
    R m3 $n0 [expr {$yc - 2.975}] $n1 [expr {$yc - 1.975}]
    # (N's stem stops 1.5 um short of the joiner, clear of M1's body route)
    R m3 $n0 $yn0 [expr {$xg1 - 1.5}] [expr {$yc - 1.975}]

    # MIM: bottom plate (Y) 1 um above the well, over M2's drain strap; Y joins them on metal3
    set ycm [expr {$yd1 + 1.0 + $hyc}]
    at $xm $ycm
    getcell [mimcell $s] child 0 0 parent [fmt $xm]um [fmt $ycm]um
    set y0 [expr {[strip $xm $nf2 1] - 0.13}]
    set y1 [expr {[strip $xm $nf2 [expr {$nf2 - 1}]] + 0.13}]
    R m3 $y0 [expr {$yc + 1.975}] $y1 [expr {$yd1 + 1.5}]
    # Y's arm to Rbl, right of the well, and down onto its top contact
    set ytb [expr {$YRB + [dict get $b rbl] + 4.16}]
    R m3 $y1 [expr {$yc + 1.975}] [expr {$xbl + 0.4}] [expr {$yc + 2.975}]
    R m3 [expr {$xbl - 0.4}] [expr {$ytb - 1.3}] [expr {$xbl + 0.4}] [expr {$yc + 2.975}]
    via1 [expr {$xbl - 0.13}] [expr {$ytb - 1.2}] [expr {$xbl + 0.13}] [expr {$ytb - 0.4}]
    via2 [expr {$xbl - 0.14}] [expr {$ytb - 1.2}] [expr {$xbl + 0.14}] [expr {$ytb - 0.4}]

    # VSS: an 8 um stem from M2's source strap down to the bus (at most the strap's width)
    set hs [expr {min(4.0, ([strip $xm $nf2 $nf2] - [strip $xm $nf2 0]) / 2.0)}]
    R m3 [expr {$xm - $hs}] $VSS_Y0 [expr {$xm + $hs}] [expr {$yc - 1.975}]
    # the bus from the block's left to Rbl
    set xv0 [expr {$xb1 - 1.0}]
    set xv1 [expr {$xbl + 1.0}]
    R m3 $xv0 $VSS_Y0 $xv1 $VSS_Y1

    # SUBSTRATE TAP (VSS) above the resistors, from the block to the well's right edge
    bx [expr {$xb1 - 0.6}] $yt0 $xd1 $yt1
    sky130::subconn_draw
    mcon [expr {$xm - $hs + 0.5}] $yt0 [expr {$xm + $hs - 0.5}] $yt1
    via1 [expr {$xm - $hs + 0.5}] [expr {$yt0 - 0.045}] [expr {$xm + $hs - 0.5}] [expr {$yt1 + 0.045}]
    via2 [expr {$xm - $hs + 0.5}] [expr {$yt0 - 0.055}] [expr {$xm + $hs - 0.5}] [expr {$yt1 + 0.055}]

    # RESISTORS
    set tg1 [hpo $xg1 $YRB [dict get $b rg1] 0]
    set tb1 [hpo $xb1 $YRB [dict get $b rb1] 0]
    set tg2 [hpo $xg2 $YRB [dict get $b rg2] 0]
    set tb2 [hpo $xb2 $YRB [dict get $b rb2] 0]
    set tbl [hpo $xbl $YRB [dict get $b rbl] 0]
    # routes from the islands (gate joiners, body vias) down to the resistors' top contacts
    route $xg1 [expr {$yc - 3.46}] [res_top $xg1 $tg1]
    route $xb1 [expr {$yc - 3.935}] [res_top $xb1 $tb1]
    route $xb2 [expr {$yc - 3.935}] [res_top $xb2 $tb2]
    set yjog [expr {$yt0 - 0.6}]
    route $xj2 [expr {$yc - 3.46}] [expr {$yjog - 0.15}]
    R m2 [expr {$xg2 - 0.15}] [expr {$yjog - 0.15}] [expr {$xj2 + 0.15}] [expr {$yjog + 0.15}]
    route $xg2 [expr {$yjog + 0.15}] [res_top $xg2 $tg2]
    # lower contacts: bodies and bleed to the bus, gates to their pins
    res_to_bus $xb1
    res_to_bus $xb2
    res_to_bus $xbl
    res_to_pin $xg1
    res_to_pin $xg2

    # PORTS, IN THE SCHEMATIC'S ORDER
    set xmc [expr {$xm - 0.73}]
    set idx 0
    foreach {name layer x0 y0 x1 y1} [list \
        P m3 [expr {$xa - 1}] [expr {$yp1 - 0.5}] [expr {$xa + 1}] $yp1 \
        N m3 [expr {$xa - 1}] $yn0 [expr {$xa + 1}] [expr {$yn0 + 0.5}] \
        X m4 [expr {$xmc - 1}] [expr {$ycm - 1}] [expr {$xmc + 1}] [expr {$ycm + 1}] \
        EN m3 [expr {$xg2 - 0.4}] 0 [expr {$xg2 + 0.4}] 0.6 \
        ENB m3 [expr {$xg1 - 0.4}] 0 [expr {$xg1 + 0.4}] 0.6 \
        B1 m2 [expr {$xb1 - 0.15}] [expr {$yt0 - 0.9}] [expr {$xb1 + 0.15}] [expr {$yt0 - 0.7}] \
        B2 m2 [expr {$xb2 - 0.15}] [expr {$yt0 - 0.9}] [expr {$xb2 + 0.15}] [expr {$yt0 - 0.7}] \
        VDD m1 [expr {$rl - 0.145}] [expr {$yd0 + 2}] [expr {$rl + 0.145}] [expr {$yd0 + 3}] \
        VSS m3 [expr {$xv1 - 1}] $VSS_Y0 $xv1 $VSS_Y1] {
        bx $x0 $y0 $x1 $y1
        label $name c $layer
        port make [incr idx]
    }
    save $cell
    puts [format "%s: M1 %d, M2 %d fingers, MIM %.2f um; islands %.3f and %.3f x 8.100 um, deep n-well %.3f x %.3f um" \
        $cell $nf1 $nf2 $s [expr {2 * $h1}] [expr {2 * $h2}] [expr {$xd1 - $XD0}] [expr {$yd1 - $yd0}]]
    return [expr {$xbl + 2.0}]
}

# BUILD
drc off
snap internal
make_devices
set widths {}
foreach {cell b} $BITS { lappend widths [draw_core $cell $b] }
# one GDS for both cores: a holder cell places them side by side
load fine_bit_cores -force
set x 0
foreach {cell b} $BITS w $widths {
    getcell $cell child 0 0 parent [fmt $x]um 0um
    set x [expr {$x + $w + 10}]
}
save fine_bit_cores
gds write $fb_gds
puts "fine_bit: wrote $fb_gds"
quit -noprompt
