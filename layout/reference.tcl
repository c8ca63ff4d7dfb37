drc off
units internal
snap internal

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] place.tcl]

set cellname reference
set path netlist/reference.spice
set sizes [read_sizes $path]
set ports [read_ports $path $cellname]

# trim string, three lanes from t0 to t15; t15 ends the lowest lane on the right, level with the
# base's first head
proc ladder {x} {
    set end [lane {xseg0 xseg1 xseg2 xseg3 xseg4} $x 14]
    set end [expr {max($end, [lane {xseg9 xseg8 xseg7 xseg6 xseg5} $x 9])}]
    set end [expr {max($end, [lane {xseg10 xseg11 xseg12 xseg13 xseg14} $x 4])}]
    return [expr {$end + 0.6}]
}

# base of the string from t15 on the left of the lowest lane to VSSR on the left of the next,
# then the lift, vsc and the replica's resistors
proc resistors {x} {
    set end [lane {xbase0 xbase1} $x 4]
    set end [expr {max($end, [lane {xbase3 xbase2} $x 9])}]
    set end [expr {max($end, [lane {xrlift0 xrlift1} $x 12])}]
    set end [expr {max($end, [lane {xrlift2 xrlift3} $x 14])}]
    set end [expr {max($end, [lane {xrp xrbr xrl} $x 16])}]
    set end [expr {max($end, [lane {xrvsc0 xrvsc1} $x 18])}]
    return [expr {$end + 0.6}]
}


# floorplan: the mirror on top in common centroid, below it a p row, two n rows
# and the resistors; each row names its width limit, rail and rows of bars
set mirror {xpnb xpvsc xpo3 xpo5 xpo1 xpo7 xp0 xpo0 xpo6 xpo2 xpo4 xprep xpncb}
set rows [dict create A {9.88 55 vdd 38 54} B {11.3 37 vss 19 36} C {11.3 0 vss 1 18}]
set rowA {
    {spread 2.1} {xip0 xip1 xip2 xip3}
    {xtge0_0p+xtgo0_0p xtge0_1p+xtgo0_1p xtge0_2p+xtgo0_2p xtge0_3p+xtgo0_3p
     xtge0_4p+xtgo0_4p xtge0_5p+xtgo0_5p xtge0_6p+xtgo0_6p xtge0_7p+xtgo0_7p}
    {xtge1_0p+xtgo1_0p xtge1_1p+xtgo1_1p xtge1_2p+xtgo1_2p xtge1_3p+xtgo1_3p}
    {xtge2_0p+xtgo2_0p xtge2_1p+xtgo2_1p} {xtge3_0p+xtgo3_0p} {spread 0}
    {xsud xsud2}
    xpbias xtail xpll xpcl xpcr xplr {xpcbias xpcb}
    {xa2la xa2lb} xpp1 xptc1 xpp2 xptc2 xpp3 xptc3 {xa3la xa3lb} {xa4la xa4lb} xpd2 xpc2
}
set rowB {
    {spread 2.8} {xin0 xin1 xin2 xin3}
    {xtge0_0n+xtgo0_0n xtge0_1n+xtgo0_1n xtge0_2n+xtgo0_2n xtge0_3n+xtgo0_3n
     xtge0_4n+xtgo0_4n xtge0_5n+xtgo0_5n xtge0_6n+xtgo0_6n xtge0_7n+xtgo0_7n}
    {xtge1_0n+xtgo1_0n xtge1_1n+xtgo1_1n xtge1_2n+xtgo1_2n xtge1_3n+xtgo1_3n}
    {xtge2_0n+xtgo2_0n xtge2_1n+xtgo2_1n xtge3_0n+xtgo3_0n} {spread 0}
    {xnbias0 xnbias1 xnbias2 xnbias3 xnbias4 xnbias5 xnbias6 xnbias7 xnbias8 xnbias9 xncbias}
    xnpb xnpcb xsinkl xncl 1.0 xinp xinn 1.0 xncr xsinkr xpass
    {xa2t xa2a xa2b} xlsk {xa3t xa3a xa3b} {xa4t xa4a xa4b}
    xnl0 xnl1 xnl2 xnl3 xnl4 xnl5 xnl6 xnl7 xnl8 xnl9 xscn xdvlim {xmcb2 xmcb}
}
set rowC {
    {@ ladder} 0.6
    xdvsc xm3_0 xm1 xm3_1 xm2_0 xm2_1 xm2_2 xm2_3 xm2_4 xm2_5 xm2_6 xm2_7 xmc1 xmc2 xm4_0 xm4_1 xmcbn
    {xsun xsus xsun2 xsus2 xsus3}
    xmcr xmsr xsk xscsk xmsva xmsvb xmcv xsw 1.0 {@ resistors}
}

# the input pair in its own well, tied to tail by a tap under its source bars
dict set fingers xinp 11
dict set fingers xinn 11
set options(xinp) {tap 1}
set options(xinn) {tap 1}

# stop with an error status rather than wait at the prompt
if {[catch {
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # mirror: gates on the bottom row over the vdd rail, drains up to their bars;
    # each gate pad sits 0.6 right of its device's last contact, on the grid, and
    # the next device's first strip clears it
    set drains 81
    set x 1.25
    foreach name $mirror {
        set span [dict get [plan $name 15.7] span]
        set x [expr {[gx [column [expr {$x + $span + 0.6}]]] - $span - 0.6}]
        set end [mos $name [expr {$x - 0.145}] 55 15.7 gate bottom bottomrail {55 vdd} clearance 1.0 tight 1]
        set x [expr {$end + 0.145}]
    }
    set mirrorright [expr {$x - 0.3}]

    # n-tap along the mirror's top, tied through its source strips; no mcon where
    # the drain strips cross it
    set ytap [expr {[dict get [dict get $geometry xp0] difftop] + 0.49}]
    set x1 [expr {[dict get [dict get $geometry xpnb] x0] - 0.2}]
    set x2 [expr {[dict get [dict get $geometry xpncb] xlast] + 0.2}]
    rect nsubdiff [expr {$x1 - 0.125}] [expr {$ytap - 0.21}] [expr {$x2 + 0.125}] [expr {$ytap + 0.21}]
    rect nsubdiffcont $x1 [expr {$ytap - 0.085}] $x2 [expr {$ytap + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$ytap - 0.085}] [expr {$x2 + 0.08}] [expr {$ytap + 0.085}]
    foreach name $mirror {
        set g [dict get $geometry $name]
        for {set i 0} {$i <= [dict get $g nf]} {incr i 2} {
            set x [expr {[dict get $g x0] + $i * [dict get $g pitch]}]
            rect mcon [expr {$x - 0.085}] [expr {$ytap - 0.085}] [expr {$x + 0.085}] [expr {$ytap + 0.085}]
            strip $x [dict get $g difftop] [expr {$ytap + 0.145}]
        }
    }

    set endA [stacks $rowA 1.25 A]
    set endB [stacks $rowB 1.25 B]
    set endC [stacks $rowC 1.25 C]

    # block edges: the guard ring runs on the outer rows and columns
    set right [column [expr {max($mirrorright, $endA, $endB, $endC) + 0.6}]]
    set top 82
    set width [expr {[gx $right] + 0.4}]
    set height [expr {[gy $top] + 0.4}]
    set xr [gx $right]

    # guard ring; contacts of crossing strips kept apart
    set inner [expr {[gx 0] + 0.35}]
    strap psubdiff psubdiffcont $inner [expr {$xr - 0.35}] [gy 0] 0.3
    strap psubdiff psubdiffcont $inner [expr {$xr - 0.35}] [gy $top] 0.3
    vstrap psubdiff psubdiffcont [gx 0] [gy 0] [gy $top] 0.3
    vstrap psubdiff psubdiffcont $xr [gy 0] [gy $top] 0.3
    foreach y [list [gy 0] [gy $top]] {
        rect metal1 [gx 0] [expr {$y - 0.3}] $xr [expr {$y + 0.3}]
        rect psubdiff [gx 0] [expr {$y - 0.21}] $xr [expr {$y + 0.21}]
    }

    # vss rail between the n rows and the p row, vdd rail under the mirror
    strap psubdiff psubdiffcont $inner [expr {$xr - 0.35}] [gy 37] 0
    rect psubdiff [gx 0] [expr {[gy 37] - 0.21}] $xr [expr {[gy 37] + 0.21}]
    rect metal1 [gx 0] [expr {[gy 37] - 0.3}] $xr [expr {[gy 37] + 0.3}]
    strap nsubdiff nsubdiffcont 1.2 [expr {$xr - 0.8}] [gy 55] 0
    rect metal1 1.0 [expr {[gy 55] - 0.3}] [expr {$xr - 0.6}] [expr {[gy 55] + 0.3}]

    # wells: one for the p row and the mirror, one for the input pair
    rect nwell 0.75 [expr {[gy 38] - 0.05}] [expr {$xr - 0.35}] [expr {$ytap + 0.45}]
    set pair [dict get $geometry xinp]
    set x1 [expr {[dict get $pair x0] - 0.63}]
    set x2 [expr {[dict get [dict get $geometry xinn] xg] + 0.63}]
    rect nwell $x1 [expr {[gy [dict get $pair base]] - 0.39}] $x2 [expr {[dict get $pair difftop] + 0.55}]

    # supplies as pins: the ring and the vss rail are one, the vdd rail another
    set nodes {}
    for {set i 0} {$i <= $right} {incr i} {
        foreach j [list 0 37 $top] {lappend nodes [list 1 $i $j]}
    }
    for {set j 1} {$j < $top} {incr j} {
        if {$j != 37} {lappend nodes [list 1 0 $j] [list 1 $right $j]}
    }
    pin vss $nodes
    set nodes {}
    for {set i [column 1.16]} {[gx $i] <= $xr - 0.76} {incr i} {
        lappend nodes [list 1 $i 55]
    }
    pin vdd $nodes

    array set owner {}

    # mirror gates on a met2 bus over their pads
    set xfirst [dict get [dict get $geometry [lindex $mirror 0]] xg]
    set xlast [dict get [dict get $geometry [lindex $mirror end]] xg]
    rect metal2 $xfirst [expr {[gy 56] - 0.13}] $xlast [expr {[gy 56] + 0.13}]
    foreach name $mirror {
        via1 [dict get [dict get $geometry $name] xg] [gy 56]
    }
    set nodes {}
    for {set i [column $xfirst]} {[gx $i] <= $xlast + 1e-6} {incr i} {
        lappend nodes [list 2 $i 56]
    }
    block 2 [expr {$xfirst - 0.16}] [expr {[gy 56] - 0.13}] [expr {$xlast + 0.16}] [expr {[gy 56] + 0.13}] g
    pin g $nodes

    # a met2 strap across the mirror, joined to every source finger, in parallel with the vdd rail:
    # with the rail alone (met1, 0.6 um) the supply fell along the row by millivolts, and each
    # output's V_SG with it (section Wire resistance of the design review)
    set first [dict get $geometry [lindex $mirror 0]]
    set last [dict get $geometry [lindex $mirror end]]
    set sx1 [expr {[dict get $first x0] - 0.2}]
    set sx2 [expr {[dict get $last xlast] + 0.2}]
    set sy1 [expr {[gy 56] + 0.7}]
    set sy2 [expr {$sy1 + 2.9}]
    if {$sy2 > [dict get $first difftop] - 0.3} {error "the mirror's strap reaches past its fingers"}
    rect metal2 $sx1 $sy1 $sx2 $sy2
    block 2 $sx1 $sy1 $sx2 $sy2 vdd
    foreach name $mirror {
        set g [dict get $geometry $name]
        for {set i 0} {$i <= [dict get $g nf]} {incr i 2} {
            set x [expr {[dict get $g x0] + $i * [dict get $g pitch]}]
            for {set y [expr {$sy1 + 0.4}]} {$y < $sy2 - 0.3} {set y [expr {$y + 0.7}]} {
                via1 $x $y
            }
        }
    }

    # caps over the mirror, clear of the drains that leave it through met3 at both ends
    set capy 49.0
    set caph 8.2
    lassign [mim xcomp [dict get [dict get $geometry xpo3] x0] $capy 16] compx1 compx2 comptabs compcaps
    lassign [mim xcc [expr {$compx2 + 1.4}] $capy 16] ccx1 ccx2 cctabs cccaps
    if {$ccx2 > [dict get [dict get $geometry xprep] x0]} {
        error "the caps reach over xprep"
    }

    # top plates: met4 tabs down to a bus over the vdd rail, then met3 pads; g steps
    # up to its met2 bus, pg is routed from its pad
    set bus [gy 55]
    foreach {net tabs} [list pg $comptabs g $cctabs] {
        foreach x $tabs {
            rect metal4 [expr {$x - 1.0}] [expr {$bus - 0.3}] [expr {$x + 1.0}] [expr {$capy - $caph + 1.0}]
        }
        rect metal4 [expr {[lindex $tabs 0] - 1.0}] [expr {$bus - 0.3}] [expr {[lindex $tabs end] + 1.0}] [expr {$bus + 0.3}]
        block 4 [expr {[lindex $tabs 0] - 1.0}] [expr {$bus - 0.3}] [expr {[lindex $tabs end] + 1.0}] [expr {$capy - $caph + 1.0}] $net 0.4
        foreach x $tabs {
            set i [column [expr {$x - 0.35}]]
            set xs [gx $i]
            via3 $xs $bus
            rect metal3 [expr {$xs - 0.21}] [expr {$bus - 0.3}] [expr {$xs + 0.21}] [expr {$bus + 0.3}]
            block 3 [expr {$xs - 0.21}] [expr {$bus - 0.3}] [expr {$xs + 0.21}] [expr {$bus + 0.3}] $net
            if {$net eq "g"} {
                via2 $xs $bus
                vwire metal2 $xs $bus [gy 56]
                block 2 [expr {$xs - 0.14}] [expr {$bus - 0.19}] [expr {$xs + 0.14}] [gy 56] g
            } else {
                pin pg [list [list 3 $i 55]]
            }
        }
    }

    # bottom plates: a met3 tab from each down to the vdd rail's row is the pin;
    # other met3 keeps 1.34 from the caps (capm.11), and no via lands under them
    foreach {net x1 x2 caps} [list vss $compx1 $compx2 $compcaps d0 $ccx1 $ccx2 $cccaps] {
        set y1 [expr {$capy - $caph}]
        set y2 [expr {$capy + $caph}]
        set xt [gx [column [expr {($x1 + $x2) / 2.0 + 4.0}]]]
        rect metal3 [expr {$xt - 0.9}] [expr {$bus - 0.2}] [expr {$xt + 0.9}] $y1
        block 3 [expr {$xt - 0.9}] [expr {$bus - 0.2}] [expr {$xt + 0.9}] $y1 $net 0.4
        block 3 $x1 $y1 $x2 $y2 # 0.4
        block 4 $x1 $y1 $x2 $y2 # 0.4
        foreach cap $caps {
            block 3 {*}$cap # 1.34
        }
        set i [column $xt]
        pin $net [list [list 3 [expr {$i - 1}] 55] [list 3 $i 55] [list 3 [expr {$i + 1}] 55]]
    }

    # the mirror input's drain into its plate, above the cap's top edge
    set g [dict get $geometry xp0]
    set x [gx [column [expr {([dict get $g x0] + [dict get $g xg]) / 2.0}]]]
    set y [expr {$capy + $caph + 0.04}]
    via1 $x [gy $drains]
    vwire metal2 $x [gy $drains] $y 0.14
    via2 $x $y
    rect metal3 [expr {$x - 0.6}] [expr {$capy + $caph - 0.5}] [expr {$x + 0.6}] [expr {$y + 0.165}]
    block 2 [expr {$x - 0.16}] [expr {[gy $drains] - 0.19}] [expr {$x + 0.16}] $height d0

    # outputs leave the mirror drains on met2 through the top edge
    set tops [dict create]
    foreach name $mirror {
        set net [lindex [dict get [dict get $sizes $name] nets] 0]
        if {![regexp {^ib[0-7]$} $net]} {continue}
        set g [dict get $geometry $name]
        set x [gx [column [expr {([dict get $g x0] + [dict get $g xg]) / 2.0}]]]
        via1 $x [gy $drains]
        vwire metal2 $x [gy $drains] $height 0.14
        block 2 [expr {$x - 0.16}] [expr {[gy $drains] - 0.19}] [expr {$x + 0.16}] $height $net
        dict set tops $net [list metal2 [expr {$x - 0.14}] [expr {$height - 0.6}] [expr {$x + 0.14}] $height]
    }
    foreach {net offset} {vlim 2 vsc 4} {
        set i [expr {$right - $offset}]
        set x [gx $i]
        vwire metal2 $x [expr {[gy $top] - 0.19}] $height 0.14
        block 2 [expr {$x - 0.14}] [expr {[gy $top] - 0.19}] [expr {$x + 0.14}] $height $net
        pin $net [list [list 2 $i $top]]
        dict set tops $net [list metal2 [expr {$x - 0.14}] [expr {$height - 0.6}] [expr {$x + 0.14}] $height]
    }

    # trim bits and the reference enter on met3 at the left edge
    foreach {net j} {trim0 50 trim1 46 trim2 42 trim3 34 vref 30} {
        set y [gy $j]
        rect metal3 0 [expr {$y - 0.15}] [expr {[gx 1] + 0.21}] [expr {$y + 0.15}]
        block 3 0 [expr {$y - 0.15}] [expr {[gx 1] + 0.21}] [expr {$y + 0.15}] $net
        pin $net [list [list 3 0 $j] [list 3 1 $j]]
        dict set tops $net [list metal3 0 [expr {$y - 0.15}] 0.6 [expr {$y + 0.15}]]
    }

    # the string's current path on met4, kept from the router and from the shared VSS wiring: t15
    # from the ladder's last head to the base's first, and the return VSSR from the base's last head
    # down past the base's lower lane and along the bottom ring to the left edge, where the block
    # above joins it to its VSS port alone
    set t15 [lsort -real -index 0 [dict get $heads t15]]
    if {[llength $t15] != 2} {
        error "t15 has [llength $t15] head pads rather than the ladder's and the base's"
    }
    lassign $t15 ladder base
    foreach head $t15 {riser t15 {*}[lrange $head 0 3]}
    lassign $ladder - ly1 lx2 ly2
    lassign $base bx1 by1 bx2 by2
    if {abs($ly1 - $by1) > 1e-6} {error "the ladder's t15 head and the base's are not level"}
    line4 t15 $lx2 $ly1 $bx1 $ly2
    mergepins t15 [lindex $ladder 4] [lindex $base 4]

    # the base's two lanes meet at their right ends, joined in met1 across the gap
    set b2 [lsort -real -index 1 [dict get $heads b2]]
    if {[llength $b2] != 2} {error "b2 has [llength $b2] head pads rather than one in each lane"}
    lassign $b2 lower upper
    rect metal1 [expr {max([lindex $lower 0], [lindex $upper 0])}] [lindex $lower 3] \
        [expr {min([lindex $lower 2], [lindex $upper 2])}] [lindex $upper 1]
    mergepins b2 [lindex $lower 4] [lindex $upper 4]

    lassign [lindex [dict get $heads vssr] 0] rx1 ry1 rx2 ry2
    if {abs($rx1 - $bx1) > 1e-6 || $ry1 < $by2} {error "the base's VSSR head is not above its t15 head"}
    riser vssr $rx1 $ry1 $rx2 $ry2
    set x1 [expr {$bx2 + 0.4}]
    set x2 [expr {$x1 + 1.0}]
    set yb1 0.25
    set yb2 1.25
    line4 vssr $rx1 $ry1 $x2 $ry2
    line4 vssr $x1 $yb1 $x2 $ry2
    line4 vssr 0 $yb1 $x2 $yb2
    dict set tops vssr [list metal4 0 $yb1 0.6 $yb2]

    # the PTAT resistor's ground end reaches the ring only where the core device's source does,
    # on a line that no other current shares: the ring rises millivolts along the block, and the
    # core's current follows any difference between the two (section Wire resistance of the design
    # review). The line is owned by a name of its own, so that the router joins nothing else to it.
    set found {}
    foreach head [dict get $heads vss] {
        if {abs(([lindex $head 1] + [lindex $head 3]) / 2.0 - [gy 16]) < 1e-6} {lappend found $head}
    }
    if {[llength $found] != 1} {error "[llength $found] VSS heads in the PTAT resistor's lane rather than one"}
    set head [lindex $found 0]
    dict set pins vss [lsearch -all -inline -not -exact [dict get $pins vss] [lindex $head 4]]
    set xh [gx [column [expr {([lindex $head 0] + [lindex $head 2]) / 2.0 - 0.35}]]]
    set xs [dict get [dict get $geometry xm1] x0]
    via1 $xs [gy 0]
    vwire metal2 $xs [gy 0] [gy 16] 0.14
    via2 $xs [gy 16]
    hwire metal3 $xs $xh [gy 16] 0.15
    stack2 $xh [gy 16]
    block 2 [expr {$xs - 0.14}] [expr {[gy 0] - 0.19}] [expr {$xs + 0.14}] [expr {[gy 16] + 0.19}] ptg
    block 3 [expr {$xs - 0.19}] [expr {[gy 16] - 0.165}] [expr {$xh + 0.19}] [expr {[gy 16] + 0.165}] ptg
    block 2 [expr {$xh - 0.16}] [expr {[gy 16] - 0.19}] [expr {$xh + 0.16}] [expr {[gy 16] + 0.19}] ptg

    # route, short nets first and the supplies last
    negotiate
    draw

    # ports, in the order of the schematic
    dict set tops vdd [list metal1 1.0 [expr {[gy 55] - 0.3}] [expr {$xr - 0.6}] [expr {[gy 55] + 0.3}]]
    dict set tops vss [list metal1 [gx 0] [expr {[gy 0] - 0.3}] $xr [expr {[gy 0] + 0.3}]]
    label_ports $ports $tops

    puts "$cellname: [format %.2f $width] x [format %.2f $height] um"
    finish $cellname $width $height
} message]} {
    puts stderr "$cellname: $message"
    exit 1
}
quit -noprompt
