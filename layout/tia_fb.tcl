drc off
units internal
snap internal

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] place.tcl]

set cellname tia_fb
set path netlist/tia_fb.spice
set sizes [read_sizes $path]
set ports [read_ports $path $cellname]

# a mim unit of the kit, centred on xc yc; returns its top plate's met4
proc unit_cap {name xc yc} {
    global sizes
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set l [dict get $size l]
    set cell [kit_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1]]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [unit $xc] [unit $yc]
    identify $name
    select clear
    return [list [expr {$xc - $w / 2.0 - 0.535}] [expr {$yc - $l / 2.0 + 0.195}] \
        [expr {$xc + $w / 2.0 - 0.925}] [expr {$yc + $l / 2.0 - 0.195}]]
}

proc via3array {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# vias from a met1 head pad up to met3 or met4; a narrow pad takes a row of single vias
proc climb {x1 y1 x2 y2 level} {
    if {$y2 - $y1 >= 0.6} {
        rect metal2 $x1 $y1 $x2 $y2
        rect metal3 $x1 $y1 $x2 $y2
        rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        rect via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        if {$level == 4} {
            rect metal4 $x1 $y1 $x2 $y2
            rect via3 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
        }
        return
    }
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
    rect metal3 $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    for {set x [expr {$x1 + 0.3}]} {$x <= $x2 - 0.3 + 1e-6} {set x [expr {$x + 0.7}]} {
        via1 $x $y
        via2 $x $y
        if {$level == 4} {via3 $x $y}
    }
    if {$level == 4} {
        rect metal4 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    }
}

# one side: the units in a block of columns, the last slot of the top row
# toward the middle kept for the sense capacitor and the resistors
proc side {tag x0 inner} {
    global sizes bottom gap columns rows px py heads tops
    set caps [lsort -dictionary [dict keys $sizes xcf${tag}*]]
    set w [dict get [dict get $sizes [lindex $caps 0]] w]
    set l [dict get [dict get $sizes [lindex $caps 0]] l]
    set slotw [expr {$w + 1.86}]
    set sloth [expr {$l + 0.4}]
    set spare [list $inner [expr {$rows - 1}]]

    # units, row by row from the input side
    set plates [dict create]
    set n 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[list $c $r] eq $spare || $n >= [llength $caps]} {continue}
            set xc [expr {$x0 + $c * $px + $slotw / 2.0}]
            set yc [expr {$bottom + $r * $py + $sloth / 2.0}]
            dict set plates $c,$r [unit_cap [lindex $caps $n] $xc $yc]
            incr n
        }
    }
    set x1 $x0
    set x2 [expr {$x0 + $columns * $px - $gap}]
    set ytop [expr {$bottom + ($rows - 1) * $py - $gap / 2.0}]
    set sx1 [expr {$x0 + $inner * $px}]
    set sx2 [expr {$sx1 + $slotw}]

    # bottom plates: one met3 sheet outside the spare slot
    rect metal3 $x1 [expr {$bottom - 0.2}] $x2 $ytop
    if {$inner == 0} {
        rect metal3 [expr {$sx2 + $gap / 2.0}] $ytop $x2 [expr {$bottom + $rows * $py - $gap}]
    } else {
        rect metal3 $x1 $ytop [expr {$sx1 - $gap / 2.0}] [expr {$bottom + $rows * $py - $gap}]
    }

    # top plates: met4 up each column and down to the input bus along the edge
    set bus 3.0
    rect metal4 $x1 0 $x2 $bus
    for {set c 0} {$c < $columns} {incr c} {
        set previous $bus
        for {set r 0} {$r < $rows} {incr r} {
            if {![dict exists $plates $c,$r]} {continue}
            lassign [dict get $plates $c,$r] px1 py1 px2 py2
            rect metal4 [expr {$px1 + 0.5}] $previous [expr {$px2 - 0.5}] $py1
            set previous $py2
        }
        if {$c == $columns - 1 - $inner} {
            lassign [dict get $plates $c,0] px1
            set through [list [expr {$px1 + 0.5}] [expr {$px1 + 4.5}]]
        }
    }

    # the outer column carries the input on through to the far edge
    lassign $through tx1 tx2
    set height [expr {$bottom + $rows * $py + 4.0}]
    set outer [expr {$columns - 1 - $inner}]
    lassign [dict get $plates $outer,[expr {$rows - 1}]] - - - py2
    rect metal4 $tx1 $py2 $tx2 $height
    dict set tops [expr {$tag eq "p" ? "inp" : "inn"}] [list metal4 $tx1 0 $tx2 $bus]

    # the output on met4 at the far edge, over the middle column
    set xm [expr {$x0 + $px + $slotw / 2.0}]
    set ym [expr {$bottom + $rows * $py - $gap}]
    rect metal3 [expr {$xm - 4.0}] [expr {$ym - 0.5}] [expr {$xm + 4.0}] $height
    via3array [expr {$xm - 4.0}] [expr {$ym + 1.0}] [expr {$xm + 4.0}] $height
    dict set tops [expr {$tag eq "p" ? "outp" : "outn"}] [list metal4 [expr {$xm - 4.0}] [expr {$ym + 1.0}] [expr {$xm + 4.0}] $height]

    # spare slot: the feedback resistor low, the sense resistor above it, the sense cap on top
    set sy1 [expr {$bottom + ($rows - 1) * $py}]
    set sy2 [expr {$sy1 + $sloth}]
    set output [expr {$tag eq "p" ? "outp" : "outn"}]
    set input [expr {$tag eq "p" ? "inp" : "inn"}]
    set xr [expr {$sx1 + 1.0}]
    set jf [row [expr {$sy1 + 5.0}]]
    set js [expr {$jf + 8}]
    lane [list xrf$tag] $xr $jf
    lane [list xrs$tag] $xr $js

    # resistor heads: outputs down onto the sheet, the input and the sense node up to met4
    foreach head [dict get $heads $output] {
        lassign $head hx1 hy1 hx2 hy2
        climb $hx1 $hy1 $hx2 $hy2 3
        rect metal3 $hx1 $ytop $hx2 $hy2
    }
    lassign [lindex [dict get $heads $input] 0] hx1 hy1 hx2 hy2
    climb $hx1 $hy1 $hx2 $hy2 4
    set column [expr {$inner == 0 ? 0 : $columns - 1}]
    lassign [dict get $plates $column,[expr {$rows - 2}]] - - - py2
    set xb [expr {max($hx1, [lindex [dict get $plates $column,[expr {$rows - 2}]] 0] + 0.5)}]
    rect metal4 $xb $py2 $hx2 $hy2
    lassign [lindex [dict get $heads cms] end] cx1 cy1 cx2 cy2
    climb $cx1 $cy1 $cx2 $cy2 4

    # sense cap: top plate on the sense node, bottom plate joined to the sheet
    set name xcs$tag
    set cw [dict get [dict get $sizes $name] w]
    set cl [dict get [dict get $sizes $name] l]
    set xc [expr {($cx1 + $cx2) / 2.0 - $cw / 2.0 + 2.0}]
    set yc [expr {$sy2 - $cl / 2.0 - 0.2}]
    lassign [unit_cap $name $xc $yc] qx1 qy1 qx2 qy2
    rect metal4 $cx1 $cy1 $cx2 $qy1
    set mx1 [expr {$xc - $cw / 2.0 - 0.93}]
    set mx2 [expr {$xc + $cw / 2.0 + 0.93}]
    if {$inner == 0} {
        rect metal3 $mx2 [expr {$yc - 2.0}] [expr {$sx2 + $gap / 2.0}] [expr {$yc + 2.0}]
    } else {
        rect metal3 [expr {$sx1 - $gap / 2.0}] [expr {$yc - 2.0}] $mx1 [expr {$yc + 2.0}]
    }
    return [list $qx1 $qy1 $qx2 $qy2]
}

if {[catch {
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    set first [dict get $sizes xcfp0]
    set gap 1.2
    set columns 3
    set count [llength [dict keys $sizes xcfp*]]
    set rows [expr {int(ceil(($count + 1.0) / $columns))}]
    set px [expr {[dict get $first w] + 1.86 + $gap}]
    set py [expr {[dict get $first l] + 0.4 + $gap}]
    set bottom 5.0
    set tops [dict create]

    # the p side on the left, the n side mirrored on the right, the spare slots meet in the middle
    set middle 4.0
    set left [side p 0.6 [expr {$columns - 1}]]
    set x0 [expr {0.6 + $columns * $px - $gap + $middle}]
    set right [side n $x0 0]
    set width [expr {$x0 + $columns * $px - $gap + 0.6}]
    set height [expr {$bottom + $rows * $py + 4.0}]

    # sense node across the middle and out at the far edge
    set ycms [expr {max([lindex $left 3], [lindex $right 3]) + 0.8}]
    foreach plate [list $left $right] {
        lassign $plate qx1 qy1 qx2 qy2
        rect metal4 [expr {$qx1 + 1.0}] $qy2 [expr {$qx1 + 3.0}] [expr {$ycms + 1.0}]
    }
    rect metal4 [expr {[lindex $left 0] + 1.0}] $ycms [expr {[lindex $right 0] + 3.0}] [expr {$ycms + 1.0}]
    set xcms [expr {$width / 2.0}]
    rect metal4 [expr {$xcms - 1.5}] $ycms [expr {$xcms + 1.5}] $height
    dict set tops cms [list metal4 [expr {$xcms - 1.5}] [expr {$height - 1.0}] [expr {$xcms + 1.5}] $height]

    # substrate tie of the resistor bodies along the input edge
    strap psubdiff psubdiffcont 1.0 [expr {$width - 1.0}] 1.5 0.3
    dict set tops vss [list metal1 1.0 1.2 [expr {$width - 1.0}] 1.8]

    label_ports $ports $tops

    puts "$cellname: [format %.2f $width] x [format %.2f $height] um"
    finish $cellname $width $height
} message]} {
    puts stderr "$cellname: $message"
    exit 1
}
quit -noprompt
