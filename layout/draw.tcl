# DRAWING HELPERS
# Shared by the layout scripts; every size is in um.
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
# The kit's generators draw at the origin of the cell being edited: each device goes into a cell of
# its own, which the scripts place by its origin.
# An nfet_01v8 of nf fingers of WF x LG; its guard ring is the island's body tap, whose lower side
# gets metal1 for the body route.
proc draw_mos_cell {name nf} {
    global WF LG
    load $name -force
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $WF
    dict set p l $LG
    dict set p nf $nf
    dict set p viagb 100
    sky130::sky130_fd_pr__nfet_01v8_draw $p
    save $name
}
# A res_high_po of w = 0.35 with no ring of its own: the calling script's substrate tap serves it.
proc draw_res_cell {name l} {
    load $name -force
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    save $name
}
# A square cap_mim_m3_1 of the given side: the top plate's metal4 over the dielectric, and right of
# it the bottom plate's pickup strip (metal4 over a via3 column down to the metal3 plate).
proc draw_mim_cell {name side} {
    load $name -force
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w [fmt $side]
    dict set p l [fmt $side]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name
    return $name
}

# SWITCHES AND RESISTORS (switch_array.tcl, fine_bit.tcl)
# They read WF and LG (finger width and length) and place the device cells that the script names
# with moscell {nf} and rescell {l}.

# strip k (0..nf) of a switch centred at cx: finger pitch 0.48 um (generator, L = 0.15 < min_effl)
proc strip {cx nf k} { return [expr {$cx - ($nf - 1) * 0.24 - 0.24 + 0.48 * $k}] }

# One bulk switch in its island. jside: -1 joins the gates on the left, +1 on the right; bxo is
# the body route's x offset.
proc bulk_switch {cx cy nf jside bxo dummy} {
    global WF LG
    set hd [expr {($nf - 1) * 0.24 + 0.385}]
    set hr [expr {$hd + 0.425}]
    set hi [expr {$hr + 0.265}]
    # the island: p-well in the deep n-well, 0.18 um round the tap ring
    R pwell [expr {$cx - $hi}] [expr {$cy - 4.05}] [expr {$cx + $hi}] [expr {$cy + 4.05}]
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $WF
    dict set p l $LG
    dict set p nf $nf
    # (for the dummy's ring: the same tap ring as the generator draws, lower side on metal1)
    dict set p viagb 100
    at $cx $cy
    if {!$dummy} {
        # the generator draws at the origin of a cell of its own (moscell, made by the script)
        getcell [moscell $nf] child 0 0 parent [fmt $cx]um [fmt $cy]um
    } else {
        # the same tap ring without the transistor
        set q [dict merge $sky130::ruleset [dict create plus_diff_type psd plus_contact_type psc \
            sub_type psub] $p]
        tech unlock *
        sky130::guard_ring [expr {2 * $hr}] 7.57 $q
        tech revert
    }
    set x0 [strip $cx $nf 0]
    set x1 [strip $cx $nf 1]
    set xn1 [strip $cx $nf [expr {$nf - 1}]]
    set xn [strip $cx $nf $nf]
    if {!$dummy} {
        # via1 only on the outer 1 um of each strip (3 cuts): a via1 widens the strip's metal1 to
        # 0.36 um, 0.185 um from its neighbour. Over the whole half strip (with straps over it) one
        # SW1 had 39 fF drain to source, with 1 um vias and straps 34 fF. Three cuts in series with
        # a strip's two fingers (about 64 ohm of channel) add about 1 % to Ron (estimated: the
        # extraction holds no wire resistance)
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [strip $cx $nf $k]
            if {$k % 2} {
                via1 [expr {$xs - 0.13}] [expr {$cy + 1.9}] [expr {$xs + 0.13}] [expr {$cy + 2.9}]
            } else {
                via1 [expr {$xs - 0.13}] [expr {$cy - 2.9}] [expr {$xs + 0.13}] [expr {$cy - 1.9}]
            }
        }
    }
    # metal2 straps over the vias only: drain (odd strips) at the top, source (even strips) at the
    # bottom (a strap over the other strips' metal1 adds about 4 fF drain to source)
    R m2 [expr {$x1 - 0.13}] [expr {$cy + 1.85}] [expr {$xn1 + 0.13}] [expr {$cy + 2.95}]
    R m2 [expr {$x0 - 0.13}] [expr {$cy - 2.95}] [expr {$xn + 0.13}] [expr {$cy - 1.85}]
    # via2 arrays onto metal3 along both straps (the metal3 above is the low-resistance path)
    via2 $x1 [expr {$cy + 2.0}] $xn1 [expr {$cy + 2.8}]
    via2 $x0 [expr {$cy - 2.8}] $xn [expr {$cy - 2.0}]
    # gate bars on metal1 over the alternating poly contacts, reaching the joiner column
    set jx [expr {$cx + $jside * $hr}]
    if {$jside < 0} {
        set gx0 [expr {$jx - 0.2}]
        set gx1 [expr {$cx + $hd - 0.225}]
    } else {
        set gx0 [expr {$cx - $hd + 0.225}]
        set gx1 [expr {$jx + 0.2}]
    }
    R m1 $gx0 [expr {$cy + 3.16}] $gx1 [expr {$cy + 3.46}]
    R m1 $gx0 [expr {$cy - 3.46}] $gx1 [expr {$cy - 3.16}]
    via1 [expr {$jx - 0.15}] [expr {$cy + 3.16}] [expr {$jx + 0.15}] [expr {$cy + 3.46}]
    via1 [expr {$jx - 0.15}] [expr {$cy - 3.46}] [expr {$jx + 0.15}] [expr {$cy - 3.16}]
    R m2 [expr {$jx - 0.15}] [expr {$cy - 3.46}] [expr {$jx + 0.15}] [expr {$cy + 3.46}]
    # body: via1 on the tap ring's lower side
    set bxx [expr {$cx + $bxo}]
    via1 [expr {$bxx - 0.15}] [expr {$cy - 3.935}] [expr {$bxx + 0.15}] [expr {$cy - 3.635}]
}

# One res_high_po (w = 0.35) standing with its lower contact's bottom at y0; returns its top y.
proc hpo {x y0 l dummy} {
    set len [expr {$l + 4.16}]
    if {!$dummy} {
        getcell [rescell $l] child 0 0 parent [fmt $x]um [fmt [expr {$y0 + $len / 2.0}]]um
    } else {
        # non-device dummy: plain poly of the same outline, contacted at its top (on VSS)
        R poly [expr {$x - 0.175}] $y0 [expr {$x + 0.175}] [expr {$y0 + $len}]
        set yt [expr {$y0 + $len}]
        bx [expr {$x - 0.085}] [expr {$yt - 1.2}] [expr {$x + 0.085}] [expr {$yt - 0.4}]
        paint pc
        R li [expr {$x - 0.085}] [expr {$yt - 1.28}] [expr {$x + 0.085}] [expr {$yt - 0.32}]
        mcon [expr {$x - 0.085}] [expr {$yt - 1.2}] [expr {$x + 0.085}] [expr {$yt - 0.4}]
    }
    return [expr {$y0 + $len}]
}

# A vertical metal2 route from y_top down to y_bot at column x (0.3 um wide).
proc route {x ytop ybot} { R m2 [expr {$x - 0.15}] $ybot [expr {$x + 0.15}] $ytop }
