set lc_gds [expr {[info exists env(LMC_GDS)] ? $env(LMC_GDS) : "lmatch_cap.gds"}]

# SIZES
# MIM side (um) and plates side by side, the copy of spice/lmatch_cap.spice that LVS holds. Centred
# on the L-match's series value, 2.70 pF at 24.1 ohm and 2.45 GHz (benches/lmatch_cap.sp): the card
# gives 2 fF/um2 on (w + 0.15 um)^2. Two plates, because the kit's generator (and its card) stop at
# 30 um a side; on the generator's 0.01 um grid. The plates stand one above the other, PLATE_GAP
# apart (their metal3 edges: capm.2b asks 1.2 um, capm.11 1.34 um), joined by the two landings.
set S_MIM 25.83
set PLATE_GAP 1.4
# landings on metal4, the line bus's metal: each reaches LAND_L past the bottom plate's metal3 edge
# and is LAND_W wide, centred on the plate. 0.4 square of metal4 is about 0.02 ohm beside the
# plates' 24.1 ohm reactance; a port or line trace up to 10 um wide lands without a taper.
set LAND_L 4.0
set LAND_W 10.0
# substrate tap strip (VSS) below the plate, its centre TAP_GAP below the metal3 edge, clear of the
# dielectric (capm.10): the plates' strays to the substrate end on a net of the cell
set TAP_GAP 1.5

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# BUILD
drc off
snap internal
# the MIM in a cell of its own; its bounding box is the bottom plate's metal3
set mcell [draw_mim_cell lmatch_cap_mim $S_MIM]
lassign [halfsize $mcell] hx hy

load lmatch_cap -force
# the outline starts at (0, 0): the west landing's end, the tap strip's metal1 bottom
set cx [expr {$LAND_L + $hx}]
set ytap [expr {0.2}]
set cy1 [expr {$ytap + $TAP_GAP + $hy}]
set cy2 [expr {$cy1 + 2 * $hy + $PLATE_GAP}]
foreach cy [list $cy1 $cy2] {
    at $cx $cy
    getcell $mcell child 0 0 parent [fmt $cx]um [fmt $cy]um
}

# P50, the top plates: one west landing over both, overlapping each plate's metal4 by 2 um
set yl0 [expr {$cy1 - $LAND_W / 2.0}]
set yl1 [expr {$cy2 + $LAND_W / 2.0}]
R m4 0 $yl0 [expr {$cx - $hx + 2.0}] $yl1
# PL, the bottom plates: one east landing over both pickup strips (0.48 um wide, each strip's west
# edge 0.5 um inside its metal3 edge)
set xe [expr {$cx + $hx + $LAND_L}]
R m4 [expr {$cx + $hx - 0.5}] $yl0 $xe $yl1

# VSS: a substrate tap strip under the lower plate's width, clear of the dielectric (capm.10)
set yt [expr {$cy1 - $hy - $TAP_GAP}]
bx [expr {$cx - $hx}] [expr {$yt - 0.085}] [expr {$cx + $hx}] [expr {$yt + 0.085}]
sky130::subconn_draw
mcon [expr {$cx - $hx + 0.2}] [expr {$yt - 0.085}] [expr {$cx + $hx - 0.2}] [expr {$yt + 0.085}]
R m1 [expr {$cx - $hx}] [expr {$yt - 0.2}] [expr {$cx + $hx}] [expr {$yt + 0.2}]

# PORTS, IN THE SCHEMATIC'S ORDER
set idx 0
foreach {name layer x0 y0 x1 y1} [list \
    P50 m4 0 $yl0 1.0 $yl1 \
    PL m4 [expr {$xe - 1.0}] $yl0 $xe $yl1 \
    VSS m1 [expr {$cx - $hx}] [expr {$yt - 0.2}] [expr {$cx - $hx + 2.0}] [expr {$yt + 0.2}]] {
    bx $x0 $y0 $x1 $y1
    label $name c $layer
    port make [incr idx]
}
save lmatch_cap
gds write $lc_gds
puts [format "lmatch_cap: MIM 2 x %.2f x %.2f um (%.1f um2), cell %.2f x %.2f um" $S_MIM $S_MIM \
    [expr {2 * $S_MIM * $S_MIM}] $xe [expr {$cy2 + $hy}]]
puts "lmatch_cap: wrote $lc_gds"
quit -noprompt
