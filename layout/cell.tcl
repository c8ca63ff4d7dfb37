drc off
units internal
snap internal

set width 16.0
set height 23.4

source [file join [file dirname [info script]] common.tcl]

# devices


proc device {name x y nf args} {
    global sizes geometry
    set size [dict get $sizes $name]
    set model [dict get $size model]
    set total [dict get $size w]
    set l [dict get $size l]
    set w [expr {round(200.0 * $total / $nf) / 200.0}]
    set options [dict create orient 0 topc 0 botc 0 {*}$args]
    set orient [dict get $options orient]
    dict unset options orient
    set params [list w $w l $l nf $nf m 1 guard 0 viagate 0 {*}$options]
    set cell [kit_cell $model $params]

    # the generator centres its bounding box, so a gate contact on one side only
    # moves the diffusion off the origin
    set shift 0.0
    set step [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
    if {[dict get $options topc] && ![dict get $options botc]} {set shift -$step}
    if {[dict get $options botc] && ![dict get $options topc]} {set shift $step}
    set pitch [expr {$l + 0.29}]
    if {[dict get $options topc]} {
        set gate [expr {$w / 2.0 + 0.275}]
    } else {
        set gate [expr {-$w / 2.0 - 0.275}]
    }

    box values 0 0 0 0
    if {$orient == 0} {
        set origin [list $x [expr {$y - $shift}]]
    } elseif {$orient == 270} {
        set origin [list [expr {$x + $shift}] $y]
    } else {
        set origin [list [expr {$x - $shift}] $y]
    }
    getcell $cell $orient child 0 0 parent [unit [lindex $origin 0]] [unit [lindex $origin 1]]
    identify $name

    select clear

    set contacts {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [expr {($i - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend fingers [expr {($i - ($nf - 1) / 2.0) * $pitch}]
    }
    if {$orient == 0} {
        set geometry($name) [dict create \
            contacts [lmap c $contacts {expr {$x + $c}}] \
            fingers [lmap c $fingers {expr {$x + $c}}] \
            bottom [expr {$y - $w / 2.0}] top [expr {$y + $w / 2.0}] \
            gate [expr {$y + $gate}] l $l w $w]
    } elseif {$orient == 270} {
        # child x runs up, child y runs to the left
        set geometry($name) [dict create \
            contacts [lmap c $contacts {expr {$y + $c}}] \
            left [expr {$x - $w / 2.0}] right [expr {$x + $w / 2.0}] \
            gate [expr {$x - $gate}] l $l w $w]
    } else {
        set geometry($name) [dict create \
            contacts [lmap c $contacts {expr {$y - $c}}] \
            left [expr {$x - $w / 2.0}] right [expr {$x + $w / 2.0}] \
            gate [expr {$x + $gate}] l $l w $w]
    }
}

proc sd {name i} {
    global geometry
    return [lindex [dict get $geometry($name) contacts] $i]
}

proc get {name key} {
    global geometry
    return [dict get $geometry($name) $key]
}

# gate pads joined
proc gatebar {name {x1 {}} {x2 {}}} {
    set fingers [get $name fingers]
    set half [expr {[get $name l] / 2.0}]
    set left [expr {[lindex $fingers 0] - $half}]
    set right [expr {[lindex $fingers end] + $half}]
    if {$x1 ne "" && $x1 - 0.085 < $left} {set left [expr {$x1 - 0.085}]}
    if {$x2 ne "" && $x2 + 0.085 > $right} {set right [expr {$x2 + 0.085}]}
    set y [get $name gate]
    rect locali $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
}

# contact indices of one terminal, the even ones (parity 0) or the odd ones
proc side {name parity} {
    set count [llength [get $name contacts]]
    set found {}
    for {set i $parity} {$i < $count} {incr i 2} {
        lappend found $i
    }
    return $found
}

# device placed by the lower edge of its diffusion
proc above {name x bottom nf args} {
    global sizes
    set w [expr {round(200.0 * [dict get [dict get $sizes $name] w] / $nf) / 200.0}]
    device $name $x [expr {$bottom + $w / 2.0}] $nf {*}$args
    return [get $name top]
}

# contact strip extension
proc extend {name i y} {
    set x [sd $name $i]
    if {$y < [get $name bottom]} {
        strip $x $y [get $name bottom]
    } else {
        strip $x [get $name top] $y
    }
}

proc build {cellname variant} {
    global sizes width height geometry
    set bias [expr {$variant eq "bias"}]
    set dummy [expr {$variant eq "dummy"}]
    set sizes [read_sizes netlist/$cellname.spice]
    array unset geometry
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    set x0 [expr {$width / 2.0}]
    set mirror [expr {2 * $x0}]

    # folded resistor
    set resistor [expr {$bias ? "xrb" : "xrd"}]
    # the extracted length is 2 l - 4.03 on a 10 nm grid of l, and 0.175 um longer off it
    set length [expr {([dict get [dict get $sizes $resistor] l] + 4.03) / 2.0}]
    set length [expr {round($length * 100.0) / 100.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
        w 0.35 l $length nx 2 snake 1 guard 0]
    box values [unit 0.65] [unit 0.8] [unit 0.65] [unit 0.8]
    getcell $cell
    identify $resistor
    select clear
    set headleft 0.825
    set headright 1.655
    foreach x [list $headleft $headright] {
        rect mcon [expr {$x - 0.085}] 0.9 [expr {$x + 0.085}] 2.86
        rect metal1 [expr {$x - 0.115}] 0.84 [expr {$x + 0.115}] 2.92
    }

    # current stack
    device xms $x0 2.72 1 topc 1 orient 270
    set top [above xmc $x0 5.17 2 botc 1]
    above xwp [expr {$x0 - 1.58}] [expr {$top + 0.92}] 2 botc 1
    set top [above xwn [expr {$x0 + 1.58}] [expr {$top + 0.92}] 2 botc 1]
    above xcp [expr {$x0 - 1.9}] [expr {$top + 0.685}] 2 topc 1
    above xcn [expr {$x0 + 1.9}] [expr {$top + 0.685}] 2 topc 1

    # level limiters at the cell's edges, under the keepers
    # their hvi stays 0.36 um inside the side edges, so that cells abutting in a row keep the
    # 0.7 um hvi spacing
    foreach {name side} {xdlp -1 xdln 1} {
        set w [dict get [dict get $sizes $name] w]
        set nf [expr {max(1, int(ceil($w / 5.0 - 0.001)))}]
        device $name [expr {$x0 + $side * ($x0 - 1.48)}] [expr {9.37 + $w / $nf / 2.0}] $nf topc 1
    }

    # upright pull-downs: the switch on the VSS line, its limiter above with the drain at y 8.4
    foreach {switch limiter orient edge} [list xdnp xdbp 270 2.945 xdnn xdbn 90 [expr {$mirror - 2.945}]] {
        foreach {name y} [list $switch 1.205 $limiter 8.4] {
            set size [dict get $sizes $name]
            set w [dict get $size w]
            set l [dict get $size l]
            set x [expr {$orient == 270 ? $edge + $w / 2.0 : $edge - $w / 2.0}]
            set centre [expr {$name eq $switch ? $y + $l / 2.0 + 0.145 : $y - $l / 2.0 - 0.145}]
            device $name $x $centre 1 topc 1 orient $orient
        }
    }

    # logic rows
    set pitch 1.22
    set columns {}
    for {set k 0} {$k < 8} {incr k} {
        lappend columns [expr {$x0 + ($k - 3.5) * $pitch}]
    }
    set nmos {xsn1 xsn2 xsn3 xkn xtfn xtin xlin xfin}
    set pmos {xsp1 xsp2 xsp3 xkp xtip xtfp xlip xfip}
    set nbottom 16.35
    set pbottom 20.025
    foreach x $columns n $nmos p $pmos {
        set w [dict get [dict get $sizes $n] w]
        device $n $x [expr {$nbottom + $w / 2.0}] 1 topc 1
        set w [dict get [dict get $sizes $p] w]
        device $p $x [expr {$pbottom + $w / 2.0}] 1 botc 1
    }
    lassign $columns c1 c2 c3 c4 c5 c6 c7 c8

    # driver pull-ups
    set edge [expr {$c1 - 0.465 - 0.27}]
    foreach {pair up side} {xdpp xdup -1 xdpn xdun 1} {
        set l [dict get [dict get $sizes $pair] l]
        set half [expr {$l / 2.0 + 0.29}]
        set x [expr {$x0 + $side * ($x0 - $edge + $half)}]
        set w [dict get [dict get $sizes $pair] w]
        device $pair $x [expr {$pbottom + $w / 2.0}] 1 botc 1
        set l [dict get [dict get $sizes $up] l]
        set x [expr {$x + $side * ($half + 0.27 + $l / 2.0 + 0.29)}]
        set w [dict get [dict get $sizes $up] w]
        device $up $x [expr {$pbottom + $w / 2.0}] 1 botc 1
    }

    # wells and taps
    rect nwell 0 19.45 $width 23.1
    # the implants of the edge devices and the tap run to the cell edge, so that abutted cells
    # merge them rather than leave a gap under the implant spacing
    property MASKHINTS_PSDM "0 [unit [expr {$pbottom - 0.125}]] [unit $width] [unit 22.15]"
    property MASKHINTS_NSDM "0 [unit 22.215] [unit $width] [unit 22.885]"
    tap nsubdiff nsubdiffcont 0.4 22.465 [expr {$width - 0.4}] 22.635
    rect locali 0.3 22.35 [expr {$width - 0.3}] 22.75
    rect metal1 0.3 22.4 [expr {$width - 0.3}] 22.7
    tap psubdiff psubdiffcont 3.5 0.265 12.5 0.435
    rect locali 3.4 0.22 12.6 0.48
    rect metal1 0.16 0.2 [expr {$width - 0.16}] 0.5
    tap psubdiff psubdiffcont 3.5 15.015 12.5 15.185 0
    rect locali 0.16 14.9 [expr {$width - 0.16}] 15.3
    rect metal1 0.16 0.2 0.4 15.2
    mcon 0.3 15.1 v

    # current source, one finger lying across the stack, gate contact on the left
    rect metal1 [get xms left] 0.35 [get xms right] [lindex [get xms contacts] 0]
    set vbn [get xms gate]
    mcon $vbn 1.5 v
    via1 $vbn 1.5 v
    # the dummy's source gate lands on the VSS line instead
    set landing [expr {$dummy ? 0.59 : 1.5}]
    vwire metal2 $vbn 1.5 $landing
    via2 $vbn $landing

    # source cascode
    set vbc [expr {$x0 - 2.4}]
    gatebar xmc $vbc
    foreach i [side xmc 0] {extend xmc $i [lindex [get xms contacts] end]}
    set tail [expr {[get xmc top] + 0.295}]
    foreach i [side xmc 1] {extend xmc $i [expr {$tail + 0.115}]}
    mcon $vbc [get xmc gate]
    via1 $vbc [get xmc gate] v
    vwire metal2 $vbc [get xmc gate] 2.14
    via2 $vbc 2.14

    # tail
    hwire metal1 [sd xwp 0] [sd xwn end] $tail 0.115
    set dp [expr {[get xwp top] + 0.265}]
    foreach name {xwp xwn} {
        foreach i [side $name 0] {extend $name $i [expr {$tail - 0.115}]}
        foreach i [side $name 1] {extend $name $i [expr {$dp + 0.115}]}
    }
    if {$bias} {
        set tap [expr {$x0 + 0.94}]
        vwire metal2 $tap 1.5 $tail
        via1 $tap $tail
        via2 $tap 1.5
    }

    # switch cascodes
    set drain [expr {[get xcp top] + 0.3}]
    foreach name {xcp xcn} {
        foreach i [side $name 0] {extend $name $i [expr {$dp - 0.115}]}
        hwire metal1 [sd $name 0] [sd $name end] $dp 0.115
        foreach i [side $name 1] {extend $name $i [expr {$drain + 0.115}]}
    }
    set iout [expr {$x0 - 2.55}]
    set ioutb [expr {$x0 + 2.55}]
    foreach {name x} [list xcp $iout xcn $ioutb] {
        set ends [lsort -real [concat $x [lmap i [side $name 1] {sd $name $i}]]]
        hwire metal1 [lindex $ends 0] [lindex $ends end] $drain 0.115
        via1 $x $drain
        via2 $x $drain
        via3 $x $drain
        rect metal3 [expr {$x - 0.4}] [expr {$drain - 0.165}] [expr {$x + 0.4}] [expr {$drain + 0.165}]
    }
    rect locali [expr {[lindex [get xcp fingers] 0] - 0.25}] [expr {[get xcp gate] - 0.085}] \
        [expr {[lindex [get xcn fingers] end] + 0.25}] [expr {[get xcp gate] + 0.085}]
    mcon $x0 [get xcp gate]
    via1 $x0 [get xcp gate]
    vwire metal2 $x0 [get xcp gate] 9.9
    via2 $x0 9.9

    # limiter wiring
    # the outer contacts (gp, gn) join below the device, and the middle one (pp, pn) rises
    # straight into the keeper's drain strip
    set gwire 3.75
    set pulldown [lindex [lsort -real [get xdbp contacts]] end]
    foreach {name side} {xdlp -1 xdln 1} {
        set wire [expr {$side < 0 ? $gwire : $mirror - $gwire}]
        set stack [expr {$side < 0 ? 3.0 : $mirror - 3.0}]
        set outer [expr {$side < 0 ? 0 : "end"}]
        set low [expr {[get $name bottom] - 0.3}]
        foreach i [side $name 0] {extend $name $i [expr {$low - 0.115}]}
        hwire metal1 [sd $name $outer] $wire $low 0.115
        via1 $wire $low
        vwire metal2 $wire $low $pulldown
        set track [expr {$side < 0 ? 16.6 : 17.05}]
        foreach i [side $name 1] {extend $name $i $track}
        if {$side < 0} {gatebar $name {} $stack} else {gatebar $name $stack}
        mcon $stack [get $name gate]
        via1 $stack [get $name gate]
        vwire metal2 $stack [get $name gate] 11.925
        via2 $stack 11.925
    }

    # pull-down wiring: source on VSS, the middle node up a strip, the drain to the switch gate's
    # wire and the limiter's gate up to the VSC line
    foreach {switch limiter wire} [list xdnp xdbp $gwire xdnn xdbn [expr {$mirror - $gwire}]] {
        set left [get $switch left]
        set right [get $switch right]
        set low [lindex [lsort -real [get $switch contacts]] 0]
        rect metal1 $left 0.35 $right [expr {$low + 0.115}]
        set joint [lindex [lsort -real [get $switch contacts]] end]
        strip [expr {($left + $right) / 2.0}] $joint [lindex [lsort -real [get $limiter contacts]] 0]
        set high [lindex [lsort -real [get $limiter contacts]] end]
        hwire metal1 [get $limiter left] $wire $high 0.115
        via1 $wire $high
        set gate [get $limiter gate]
        set middle [expr {([sd $limiter 0] + [sd $limiter 1]) / 2.0}]
        mcon $gate $middle v
        via1 $gate $middle v
        vwire metal2 $gate $middle 9.9
        via2 $gate 9.9
    }

    # switch gates
    if {$bias} {
        set left [expr {$x0 - 3.5}]
        set right [expr {$x0 + 3.5}]
        gatebar xwp $left
        gatebar xwn {} $right
        foreach x [list $left $right] {
            mcon $x [get xwp gate] v
            via1 $x [get xwp gate]
            vwire metal2 $x [get xwp gate] 0.35
            via1 $x 0.35
        }
    } else {
        gatebar xwp $gwire
        gatebar xwn {} [expr {$mirror - $gwire}]
        foreach x [list $gwire [expr {$mirror - $gwire}]] {
            mcon $x [get xwp gate] v
            vwire metal1 $x $pulldown [get xwp gate] 0.16
        }
    }

    # column gates
    foreach x $columns n $nmos p $pmos {
        vwire locali $x [get $n gate] [get $p gate] 0.085
    }

    # logic supplies
    foreach {n i} {xsn1 0 xsn3 1 xkn 0 xlin 0 xfin 0} {
        vwire locali [sd $n $i] 15.3 [get $n bottom] 0.085
    }
    foreach {p i} {xsp1 0 xkp 0 xlip 0 xfip 0 xdup 0 xdpp 1 xdpn 0 xdun 1} {
        vwire locali [sd $p $i] [get $p top] 22.55 0.085
    }

    # facing contacts of one net
    foreach {a b} {xsn1 xsn2 xsn2 xsn3 xsp1 xsp2 xsp2 xsp3 xtfn xtin xtip xtfp xdup xdpp xdpn xdun} {
        set y1 [expr {max([get $a bottom], [get $b bottom])}]
        set y2 [expr {min([get $a top], [get $b top])}]
        rect metal1 [expr {[sd $a 1] - 0.115}] $y1 [expr {[sd $b 0] + 0.115}] $y2
    }

    # links through the gap
    foreach {n p i} {xkn xkp 1 xtfn xtip 1 xlin xlip 1 xfin xfip 1} {
        strip [sd $n $i] [get $n top] [get $p bottom]
    }

    # lower channel
    set fbwire 2.1
    extend xtfn 0 15.1
    via1 [sd xtfn 0] 15.1
    hwire metal2 $fbwire [sd xtfn 0] 15.1
    set gate [get xdnp gate]
    set middle [expr {([sd xdnp 0] + [sd xdnp 1]) / 2.0}]
    vwire metal2 $fbwire 15.1 $middle
    hwire metal2 $fbwire $gate $middle
    via1 $gate $middle v
    mcon $gate $middle v
    extend xtfn 1 15.55
    via1 [sd xtfn 1] 15.55
    set offlwire [lindex [get xdup fingers] 0]
    hwire metal2 $offlwire [sd xtfn 1] 15.55
    vwire metal2 $offlwire 15.55 19.0
    via1 $offlwire 19.0
    mcon $offlwire 19.0
    extend xsn2 0 16.0
    via1 [sd xsn2 0] 16.0
    extend xtin 1 16.0
    via1 [sd xtin 1] 16.0
    hwire metal2 [sd xsn2 0] [sd xtin 1] 16.0
    extend xlin 1 16.0
    via1 [sd xlin 1] 16.0
    set onwire [lindex [get xdun fingers] 0]
    hwire metal2 [sd xlin 1] $onwire 16.0
    vwire metal2 $onwire 16.0 19.0
    via1 $onwire 19.0
    mcon $onwire 19.0
    set onrail [expr {$mirror - $fbwire}]
    set gate [get xdnn gate]
    set middle [expr {([sd xdnn 0] + [sd xdnn 1]) / 2.0}]
    vwire metal2 $onrail 16.0 $middle
    hwire metal2 $onrail $gate $middle
    via1 $gate $middle v
    mcon $gate $middle v

    # cross-coupled pair
    foreach {pair track other} [list xdpp 16.6 xdpn xdpn 17.05 xdpp] {
        set i [expr {$pair eq "xdpp" ? 0 : 1}]
        extend $pair $i $track
        via1 [sd $pair $i] $track
    }
    set reach [expr {max(0.0, 0.6 - [get xdpp l] / 2.0 - 0.145)}]
    hwire metal2 [sd xdpp 0] [expr {[lindex [get xdpn fingers] 0] + $reach}] 16.6
    set reach [expr {max(0.0, 0.6 - [get xdpn l] / 2.0 - 0.145)}]
    hwire metal2 [expr {[lindex [get xdpp fingers] 0] + $reach}] [sd xdpn 1] 17.05
    # both stacks step right, clear of the pp strip going down and of the pn rail
    # coming up
    foreach {name y} {xdpp 17.05 xdpn 16.6} {
        set x [lindex [get $name fingers] 0]
        set stack [expr {$x + max(0.0, 0.6 - [get $name l] / 2.0 - 0.145)}]
        vwire locali $x [expr {$y - 0.085}] [get $name gate] 0.085
        hwire locali [expr {min($x, $stack) - 0.085}] [expr {max($x, $stack) + 0.085}] $y 0.085
        mcon $stack $y
        via1 $stack $y
    }
    foreach name {xdup xdun} {
        set x [lindex [get $name fingers] 0]
        vwire locali $x 19.0 [get $name gate] 0.085
    }

    # upper channel
    extend xsp1 1 21.3
    via1 [sd xsp1 1] 21.3
    extend xsp3 1 21.3
    via1 [sd xsp3 1] 21.3
    hwire metal2 [sd xsp1 1] [sd xsp3 1] 21.3
    extend xsp2 1 21.75
    via1 [sd xsp2 1] 21.75
    extend xtip 0 21.75
    via1 [sd xtip 0] 21.75
    hwire metal2 [sd xsp2 1] [sd xtip 0] 21.75

    # onb through the gap
    set rise [expr {$c1 + $pitch / 2.0}]
    strip $rise [expr {$nbottom + 0.25}] 18.8
    via1 $rise 18.8
    set drop [expr {$c2 + $pitch / 2.0}]
    strip $drop 18.8 [expr {$pbottom + 0.5}]
    via1 $drop 18.8
    hwire metal2 $rise $drop 18.8

    # fb through the gap
    extend xtfn 0 17.6
    via1 [sd xtfn 0] 17.6
    extend xtfp 1 17.6
    via1 [sd xtfp 1] 17.6
    via1 [sd xfin 1] 17.6
    hwire metal2 [sd xtfn 0] [sd xfin 1] 17.6

    # clkb to column six
    via1 [sd xkn 1] 18.2
    set clkb [expr {$c6 - 0.15}]
    hwire metal2 [sd xkn 1] $clkb 18.2
    via1 $clkb 18.2
    mcon $clkb 18.2
    hwire locali $clkb $c6 18.2 0.085

    # offl to column seven
    via1 [sd xtfn 1] 18.8
    set offl [expr {$c7 - 0.15}]
    hwire metal2 [sd xtfn 1] $offl 18.8
    via1 $offl 18.8
    mcon $offl 18.8
    hwire locali $offl $c7 18.8 0.085

    # on to column eight
    set on [expr {$c8 - 0.2}]
    hwire metal1 [sd xlin 1] $on 17.6 0.115
    mcon $on 17.6
    hwire locali $on $c8 17.6 0.085

    # clock gates joined
    hwire locali [expr {$c4 - 0.2}] $c5 18.84 0.085

    # inputs
    if {$bias} {
        extend xsn1 0 18.35
        mcon [sd xsn1 0] 18.35 v
        hwire locali [sd xsn1 0] $c5 18.35 0.085
    } else {
        foreach {x y} [list $c1 17.56 $c2 18.2 [expr {$c4 - 0.2}] 18.84] {
            mcon $x $y
            via1 $x $y
            via2 $x $y
        }
        mcon $c3 19.5
        via1 $c3 19.5
        via2 $c3 19.5
        via3 $x0 19.5
        rect metal3 [expr {$c3 - 0.4}] 19.335 [expr {$x0 + 0.4}] 19.665
    }

    # resistor heads
    if {$bias} {
        stack2 $headleft 1.5
        stack2 $headright 2.14
    } else {
        stack2 $headleft 0.85
        stack2 $headright 0.85
    }

    # supply stacks
    foreach x [list 3.8 7.4 10.2 12.3] {
        stack2 $x 0.35
    }
    foreach x [list 2.5 6.0 10.0 13.5] {
        stack2 $x 22.55
    }

    # shared lines
    set lines [list VSS 0.15 1.03 VBN 1.33 1.67 VBC 1.97 2.31 VSC 9.73 10.07 \
        VLIM 11.755 12.095 ROW 17.39 17.73 ROWP 18.03 18.37 CLK 18.67 19.01 VDD 22.1 23.0]
    # COL on the mirror axis, so that a column edge couples alike into IOUT and IOUTB
    set columnlines [list COL $x0 0.3 IOUT $iout 0.5 IOUTB $ioutb 0.5]
    set places [dict create]
    foreach {name y1 y2} $lines {
        rect metal3 0 $y1 $width $y2
        dict set places $name [list 0 $y1 $width $y2]
    }
    foreach {name x size} $columnlines {
        set half [expr {$size / 2.0}]
        rect metal4 [expr {$x - $half}] 0 [expr {$x + $half}] $height
        dict set places $name [list [expr {$x - $half}] 0 [expr {$x + $half}] $height]
    }
    set index 1
    foreach name {VDD VSS ROW ROWP COL CLK VLIM VSC VBN VBC IOUT IOUTB} {
        lassign [dict get $places $name] x1 y1 x2 y2
        box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
        label $name c [expr {$name in {COL IOUT IOUTB} ? "metal4" : "metal3"}]
        port make $index
        incr index
    }

    finish $cellname $width $height
}

set variants {unit_cell unit bias_cell bias dummy_cell dummy}
if {[info exists env(CELL)]} {
    set cells [list $env(CELL)]
} else {
    set cells [dict keys $variants]
}
# stop with an error status rather than wait at the prompt
foreach cellname $cells {
    if {[catch {build $cellname [dict get $variants $cellname]} message]} {
        puts stderr "$cellname: $message"
        exit 1
    }
}
quit -noprompt
