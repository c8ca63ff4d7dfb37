drc off
units internal
snap internal

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] place.tcl]

set cellname ota
set path netlist/ota.spice
set sizes [read_sizes $path]
set ports [read_ports $path $cellname]

# the input pair as four halves, so that it can sit in common centroid
foreach name {xm1p xm1n} {
    set size [dict get $sizes $name]
    dict set size w [expr {[dict get $size w] / 2.0}]
    dict set sizes ${name}_a $size
    dict set sizes ${name}_b $size
    dict unset sizes $name
}

# rows: the p row's drains and the n row's drains meet across the band of the
# input pair, each row's sources on its rail at the outer edge
set wmax 10.0
set bandmax 7.5
set vddrail 1
set pdrain 20
set ndrain 35
set vssrail 54

# columns a device takes when its metal starts at gx(i) + 0.1
proc footprint {name wmax} {
    set span [dict get [plan $name $wmax] span]
    return [expr {int(ceil((0.675 + $span) / 0.7 - 1e-6)) + 1}]
}

# a row from the outside in: each slot a mirrored pair, or one device on the axis
proc mirrored {slots wmax} {
    set total 0
    foreach slot $slots {
        if {[llength $slot] == 2} {
            set cols [footprint [lindex $slot 0] $wmax]
            if {[lindex $slot 1] ne "-"} {set cols [expr {max($cols, [footprint [lindex $slot 1] $wmax])}]}
            incr total [expr {2 * $cols}]
        } else {
            incr total [footprint $slot $wmax]
        }
    }
    return $total
}

proc place {slots wmax first total args} {
    global bars saved
    set a 0
    foreach slot $slots {
        if {[llength $slot] == 2} {
            lassign $slot left right
            set cols [footprint $left $wmax]
            if {$right ne "-"} {set cols [expr {max($cols, [footprint $right $wmax])}]}
            set i [expr {$first + $a}]
            mos $left [expr {[gx $i] + 0.1}] [base $left $wmax] $wmax {*}[rowargs $left]
            dict set saved $left $bars
            if {$right ne "-"} {
                set i [expr {$first + $total - $a - [footprint $right $wmax]}]
                mos $right [expr {[gx $i] + 0.1}] [base $right $wmax] $wmax {*}[rowargs $right]
                dict set saved $right $bars
            }
            incr a $cols
        } else {
            set cols [footprint $slot $wmax]
            set i [expr {$first + ($total - $cols) / 2}]
            mos $slot [expr {[gx $i] + 0.1}] [base $slot $wmax] $wmax {*}[rowargs $slot]
            dict set saved $slot $bars
        }
    }
}

# pmos: drains up to the row's top bar, gates under it; nmos: drains down, gates over it
proc base {name wmax} {
    global pdrain ndrain
    set plan [plan $name $wmax]
    if {[dict get $plan p]} {
        return [expr {$pdrain - [dict get $plan k] - 1}]
    }
    return $ndrain
}

proc rowargs {name} {
    global sizes vddrail vssrail
    lassign [dict get [dict get $sizes $name] nets] drain
    if {[string match *pfet* [dict get [dict get $sizes $name] model]]} {
        return [list gate top up $drain bottomrail [list $vddrail vdd]]
    }
    return [list gate bottom up vss toprail [list $vssrail vss]]
}

# band devices: drains down, sources up onto the bar of the n row's device above
proc band {names x wmax} {
    global ndrain bars saved
    foreach name $names {
        set k [dict get [plan $name $wmax] k]
        lassign [dict get [dict get $::sizes $name] nets] drain gate source
        set x [mos $name $x [expr {$ndrain - $k - 1}] $wmax gate bottom up $source]
        dict set saved $name $bars
        set x [expr {$x + 0.1}]
    }
    return $x
}

# a wide supply rail over three grid rows: tap, met1, met2 and met3
proc rail {net type contact j x1 x2} {
    set y1 [expr {[gy [expr {$j - 1}]] - 0.16}]
    set y2 [expr {[gy [expr {$j + 1}]] + 0.16}]
    strap $type $contact [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] [gy $j] 0
    foreach layer {metal1 metal2 metal3} {rect $layer $x1 $y1 $x2 $y2}
    rect via1 [expr {$x1 + 0.4}] [expr {$y1 + 0.06}] [expr {$x2 - 0.4}] [expr {$y2 - 0.06}]
    rect via2 [expr {$x1 + 0.4}] [expr {$y1 + 0.1}] [expr {$x2 - 0.4}] [expr {$y2 - 0.1}]
    block 2 $x1 $y1 $x2 $y2 $net
    block 3 $x1 $y1 $x2 $y2 $net
    set nodes {}
    for {set i [column [expr {$x1 + 0.2}]]} {[gx $i] <= $x2 - 0.2} {incr i} {
        lappend nodes [list 2 $i $j]
    }
    pin $net $nodes
}

# a drain bar carried on met2 along its length and down to the edge on a met4 strap
proc strapdown {net bar x1 x2} {
    lassign $bar - bx1 bx2 j
    set y [gy $j]
    rect metal2 [expr {$bx1 + 0.05}] [expr {$y - 0.19}] [expr {$bx2 - 0.05}] [expr {$y + 0.19}]
    block 2 [expr {$bx1 + 0.05}] [expr {$y - 0.19}] [expr {$bx2 - 0.05}] [expr {$y + 0.19}] $net
    for {set i [column [expr {$bx1 + 0.2}]]} {[gx $i] <= $bx2 - 0.2} {incr i} {
        via1 [gx $i] $y
    }
    for {set i [column [expr {$x1 + 0.25}]]} {[gx $i] <= $x2 - 0.25} {incr i} {
        via2 [gx $i] $y
        via3 [gx $i] $y
    }
    rect metal3 $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect metal4 $x1 0 $x2 [expr {$y + 0.3}]
    block 3 $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}] $net
    block 4 $x1 0 $x2 [expr {$y + 0.3}] $net
}

# via arrays from met1 up to met4 over a rectangle
proc stack {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4} {rect $layer $x1 $y1 $x2 $y2}
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# a mim unit, its plates reached from below by a met4 tab (top plate) and a met3 tab (bottom)
proc cap {name xc yc reach} {
    global sizes
    set size [dict get $sizes $name]
    set w [dict get $size w]
    set l [dict get $size l]
    lassign [dict get $size nets] upper lower
    set cell [kit_cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1]]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [unit $xc] [unit $yc]
    identify $name
    select clear
    set x1 [expr {$xc - $w / 2.0 - 0.93}]
    set x2 [expr {$xc + $w / 2.0 + 0.93}]
    set y1 [expr {$yc - $l / 2.0 - 0.2}]
    set y2 [expr {$yc + $l / 2.0 + 0.2}]
    block 3 $x1 $y1 $x2 $y2 # 1.34
    block 4 $x1 $y1 $x2 $y2 # 0.4

    set tx [gx [column [expr {$xc - $w / 2.0 + 1.0}]]]
    rect metal4 [expr {$tx - 0.5}] [expr {$y1 - $reach}] [expr {$tx + 0.5}] [expr {$y1 + 2.0}]
    set bx [gx [column [expr {$xc + $w / 2.0 - 3.0}]]]
    rect metal3 [expr {$bx - 0.5}] [expr {$y1 - $reach}] [expr {$bx + 0.5}] [expr {$y1 + 0.1}]
    set j [row [expr {$y1 - $reach + 0.5}]]
    foreach {x net layer} [list $tx $upper 4 $bx $lower 3] {
        set i [column [expr {$x - 0.01}]]
        pin $net [list [list $layer $i $j]]
        block $layer [expr {$x - 0.5}] [expr {$y1 - $reach}] [expr {$x + 0.5}] $y1 $net
    }
    return [list $x1 $y1 $x2 $y2]
}

if {[catch {
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # mirrored rows, wide enough that the passives stay clear of the output straps; the pairs keep
    # one orientation, so that both halves see the same process shadows
    set nrow {{xmsp xmsn} {xmkp xmkn} {xmct xmsd} {xmb xmpb} {xmbs -} xmt}
    set prow {{xmdp xmdn} {xmip xmin} {xmlp xmln} {xmmp xmmn} {xmcd xmce} {xmpd xmps} xmsu}
    set lanes [expr {2 * ([dict get [dict get $sizes xrcp] l] + 4.16) + 0.52}]
    set ccw [expr {[dict get [dict get $sizes xccp] w] + 1.86}]
    set cch [expr {[dict get [dict get $sizes xccp] l] + 0.4}]
    set outer [expr {max([footprint xmdp $wmax], [footprint xmsp $wmax])}]
    set half [expr {$lanes / 2.0 + $ccw + 3.0 + 0.7 * $outer + 1.5}]
    set total [expr {max([mirrored $nrow $wmax], [mirrored $prow $wmax], 2 * int(ceil($half / 0.7)))}]
    set first 1
    set saved [dict create]
    place $nrow $wmax $first $total
    place $prow $wmax $first $total

    # input pair in common centroid on the tail's bar, the common-mode pair on its tail's
    set quad {xm1p_a xm1n_a xm1n_b xm1p_b}
    set quadcols 0
    foreach name $quad {incr quadcols [footprint $name $bandmax]}
    set i [expr {$first + ($total - $quadcols) / 2}]
    band $quad [expr {[gx $i] + 0.1}] $bandmax
    set g [dict get $geometry xmct]
    band {xmc1 xmc2} [expr {[dict get $g barleft] + 0.3}] $bandmax
    foreach {a b} {xm1p_a xmt xm1n_a xmt xm1n_b xmt xm1p_b xmt xmc1 xmct xmc2 xmct} {
        set top [dict get [dict get $saved $a] top]
        set bottom [dict get [dict get $saved $b] bottom]
        if {[lindex $top 2] > [lindex $bottom 2] || [lindex $top 1] < [lindex $bottom 1]} {
            error "$a reaches past the bar of $b"
        }
        mergepins [lindex $top 0] [lindex $top 4] [lindex $bottom 4]
    }

    # cell outline
    set xaxis [expr {([gx $first] + [gx [expr {$first + $total}]]) / 2.0}]
    set width [expr {2.0 * $xaxis}]
    set right [column [expr {$width - 0.4}]]
    set ylanes [expr {[gy [expr {$vssrail + 4}]]}]
    set height [expr {$ylanes + max($cch + 4.0, 12.0) + 1.0}]
    set top [row [expr {$height - 0.4}]]
    array set owner {}

    # rails
    rail vdd nsubdiff nsubdiffcont $vddrail 0.4 [expr {$width - 0.4}]
    rail vss psubdiff psubdiffcont $vssrail 0.4 [expr {$width - 0.4}]
    rect nwell 0 0 $width [expr {[gy $pdrain] - 0.05}]

    # outputs: drain bars joined across the band, a met4 strap from edge to edge
    set tops [dict create]
    foreach {d s net} {xmdp xmsp outp xmdn xmsn outn} {
        set up [dict get [dict get $saved $d] top]
        set down [dict get [dict get $saved $s] bottom]
        joinbars $up $down

        # carry the sheet past the shorter bar's last finger, whose strip would otherwise leave a
        # notch within the wide-metal halo (met1.3a)
        set edge [expr {min([lindex $up 2], [lindex $down 2])}]
        set yb [expr {min([gy [lindex $up 3]], [gy [lindex $down 3]])}]
        set yt [expr {max([gy [lindex $up 3]], [gy [lindex $down 3]])}]
        rect metal1 [expr {$edge - 0.3}] [expr {$yb + 0.16}] [expr {$edge + 0.3}] [expr {$yt - 0.16}]
        set x1 [expr {max([lindex $up 1], [lindex $down 1]) + 0.2}]
        set x2 [expr {min([lindex $up 2], [lindex $down 2]) - 0.4}]
        set xm [expr {($x1 + $x2) / 2.0}]
        set sx1 [expr {$xm - 2.0}]
        set sx2 [expr {$xm + 2.0}]
        stack $sx1 [expr {[gy $pdrain] + 0.5}] $sx2 [expr {[gy $ndrain] - 0.5}]
        rect metal4 $sx1 0 $sx2 $height
        block 2 $sx1 [expr {[gy $pdrain] + 0.5}] $sx2 [expr {[gy $ndrain] - 0.5}] $net
        block 3 $sx1 [expr {[gy $pdrain] + 0.5}] $sx2 [expr {[gy $ndrain] - 0.5}] $net
        block 4 $sx1 0 $sx2 $height $net
        dict set tops $net [list metal4 $sx1 0 $sx2 1.0]
    }

    # substrate tap under the band, between the joins
    set x1 [expr {[lindex [dict get [dict get $saved xmdp] top] 2] + 0.6}]
    set x2 [expr {[lindex [dict get [dict get $saved xmdn] top] 1] - 0.6}]
    strap psubdiff psubdiffcont $x1 $x2 [gy [expr {$pdrain + 1}]] 0.16
    set nodes {}
    for {set i [column [expr {$x1 + 0.1}]]} {[gx $i] <= $x2 - 0.1} {incr i} {
        lappend nodes [list 1 $i [expr {$pdrain + 1}]]
    }
    pin vss $nodes

    # input sources: their drains straight down to the edge
    foreach {name net} {xmip inp xmin inn} {
        set bar [dict get [dict get $saved $name] top]
        set xm [expr {([lindex $bar 1] + [lindex $bar 2]) / 2.0}]
        strapdown $net $bar [expr {$xm - 2.0}] [expr {$xm + 2.0}]
        dict set tops $net [list metal4 [expr {$xm - 2.0}] 0 [expr {$xm + 2.0}] 1.0]
    }

    # sense line in at the bottom edge on the axis, vocm at the top
    set i [column [expr {$xaxis - 0.35}]]
    rect metal4 [expr {[gx $i] - 0.3}] 0 [expr {[gx $i] + 0.3}] [gy 0]
    pin cms [list [list 4 $i 0]]
    dict set tops cms [list metal4 [expr {[gx $i] - 0.3}] 0 [expr {[gx $i] + 0.3}] [gy 0]]
    rect metal4 [expr {[gx $i] - 0.3}] [gy $top] [expr {[gx $i] + 0.3}] $height
    pin vocm [list [list 4 $i $top]]
    dict set tops vocm [list metal4 [expr {[gx $i] - 0.3}] [gy $top] [expr {[gx $i] + 0.3}] $height]

    # resistors above the rail: the load halves meet on the axis
    set x [expr {$xaxis - $lanes / 2.0}]
    set j [expr {[row $ylanes] + 1}]
    lane {xrcp xrcn} $x $j
    set xb [expr {$xaxis - ([dict get [dict get $sizes xrb] l] + 4.16) / 2.0}]
    lane {xrb} $xb [expr {$j + 4}]
    set lz [expr {[dict get [dict get $sizes xrzp] l] + 4.16}]
    lane {xrzp} [expr {$xaxis - $lanes / 2.0}] [expr {$j + 8}]
    lane {xrzn} [expr {$xaxis + $lanes / 2.0 - $lz}] [expr {$j + 8}]

    # the compensation pair at the ends of the lanes
    set yc [expr {$ylanes + $cch / 2.0 + 2.0}]
    cap xccp [expr {$xaxis - $lanes / 2.0 - 1.5 - $ccw / 2.0}] $yc 1.5
    cap xccn [expr {$xaxis + $lanes / 2.0 + 1.5 + $ccw / 2.0}] $yc 1.5

    # route, then the ports in the order of the schematic
    negotiate
    draw
    dict set tops vdd [list metal1 0.4 [expr {[gy [expr {$vddrail - 1}]] - 0.16}] [expr {$width - 0.4}] [expr {[gy [expr {$vddrail + 1}]] + 0.16}]]
    dict set tops vss [list metal1 0.4 [expr {[gy [expr {$vssrail - 1}]] - 0.16}] [expr {$width - 0.4}] [expr {[gy [expr {$vssrail + 1}]] + 0.16}]]
    label_ports $ports $tops

    puts "$cellname: [format %.2f $width] x [format %.2f $height] um"
    finish $cellname $width $height
} message]} {
    puts stderr "$cellname: $message"
    exit 1
}
quit -noprompt
