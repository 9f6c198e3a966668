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
