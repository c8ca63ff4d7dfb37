# routing grid: wires, vias and pins of met2 to met4 sit on its nodes, 0.7 apart
# so that any two pads on neighbouring nodes keep their spacing
set pitch 0.7
set origin 0.4

proc gx {i} {
    global pitch origin
    return [expr {$origin + $i * $pitch}]
}

proc gy {j} {
    global pitch origin
    return [expr {$origin + $j * $pitch}]
}

# first column at or right of x
proc column {x} {
    global pitch origin
    return [expr {int(ceil(($x - $origin) / $pitch - 1e-6))}]
}

proc row {y} {
    global pitch origin
    return [expr {int(round(($y - $origin) / $pitch))}]
}

# pins: net -> list of pins, each a list of {layer i j} nodes; layer 1 is a met1
# shape under the node, which a via1 reaches
set pins [dict create]

proc pin {net nodes} {
    global pins
    if {[llength $nodes] == 0} {
        error "pin of $net has no node"
    }
    dict lappend pins $net $nodes
}

# met1 bar along a row, its grid nodes one pin
proc bar {net x1 x2 j} {
    set y [gy $j]
    rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
    set nodes {}
    for {set i [column [expr {$x1 + 0.16}]]} {[gx $i] <= $x2 - 0.16 + 1e-6} {incr i} {
        lappend nodes [list 1 $i $j]
    }
    pin $net $nodes
    return $nodes
}

# met1 pad over grid rows and columns, one pin; heads keeps each net's pads
set heads [dict create]

proc headpin {net x1 x2 y half} {
    global heads
    set nodes {}
    for {set j [row [expr {$y - $half + 0.16}]]} {[gy $j] <= $y + $half - 0.16 + 1e-6} {incr j} {
        if {[gy $j] < $y - $half + 0.16 - 1e-6} {continue}
        for {set i [column [expr {$x1 + 0.16}]]} {[gx $i] <= $x2 - 0.16 + 1e-6} {incr i} {
            lappend nodes [list 1 $i $j]
        }
    }
    pin $net $nodes
    dict lappend heads $net [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $nodes]
}

# tap strip along a row: diffusion, contacts, li, mcon, and met1 of half height metal
proc strap {type contact x1 x2 y metal} {
    rect $type [expr {$x1 - 0.125}] [expr {$y - 0.21}] [expr {$x2 + 0.125}] [expr {$y + 0.21}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    if {$metal > 0} {
        rect metal1 [expr {$x1 - 0.1}] [expr {$y - $metal}] [expr {$x2 + 0.1}] [expr {$y + $metal}]
    }
}

# the same upright
proc vstrap {type contact x y1 y2 metal} {
    rect $type [expr {$x - 0.21}] [expr {$y1 - 0.125}] [expr {$x + 0.21}] [expr {$y2 + 0.125}]
    rect $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    if {$metal > 0} {
        rect metal1 [expr {$x - $metal}] [expr {$y1 - 0.1}] [expr {$x + $metal}] [expr {$y2 + 0.1}]
    }
}

proc gatepad {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# transistors

set fingers [dict create]
set geometry [dict create]

# fingers, finger width and the rows a device takes between its bars
proc plan {name wmax {clearance 0.30}} {
    global sizes fingers pitch
    set size [dict get $sizes $name]
    set model [dict get $size model]
    set total [dict get $size w]
    set l [dict get $size l]
    if {[dict exists $fingers $name]} {
        set nf [dict get $fingers $name]
    } else {
        set nf [expr {max(1, int(ceil($total / $wmax - 1e-9)))}]
    }
    set w [expr {round(100.0 * $total / $nf) / 100.0}]
    set p [string match *pfet* $model]
    set gap [expr {$p ? 0.32 : 0.275}]
    set k [expr {int(ceil(($w + $clearance + $gap) / $pitch - 1e-9))}]
    return [dict create model $model nf $nf w $w l $l p $p gap $gap k $k \
        span [expr {$nf * ($l + 0.29)}] nets [dict get $size nets] clearance $clearance]
}

# a device with upright fingers, its metal starting at xleft: source on the even
# contacts, the net named by up on the top bar, the gate pad right of the last
# contact; a rail {row net} on either side takes that net's strips. Returns
# where the next device's metal may start. A tight device ends its top bar at
# its diffusion, so that the next one may come up to its gate pad.
proc mos {name xleft base wmax args} {
    global geometry pitch bars
    set options [dict create gate top up {} toprail {} bottomrail {} tap 0 clearance 0 tight 0 {*}$args]
    set clearance [expr {[dict get $options tap] ? 0.48 : 0.30}]
    if {[dict get $options clearance] > 0} {set clearance [dict get $options clearance]}
    set plan [plan $name $wmax $clearance]
    dict with plan {}
    lassign $nets drain gatenet source body
    set up [dict get $options up]
    if {$up eq ""} {set up $drain}
    set gate [dict get $options gate]
    set pitchx [expr {$l + 0.29}]

    if {$gate eq "top"} {
        set gaterow [expr {$base + $k}]
        set difftop [expr {[gy $gaterow] - $gap}]
        set diffbottom [expr {$difftop - $w}]
    } else {
        set gaterow [expr {$base + 1}]
        set diffbottom [expr {[gy $gaterow] + $gap}]
        set difftop [expr {$diffbottom + $w}]
    }
    set toprow [expr {$base + $k + 1}]
    set x0 [expr {$xleft + 0.145}]
    set xlast [expr {$x0 + $span}]
    set xg [gx [column [expr {$xlast + 0.43}]]]
    set barleft $xleft
    set barright [expr {$xg + 0.16}]
    set step [expr {$p ? 0.18 : 0.155}]
    set yc [expr {($difftop + $diffbottom) / 2.0}]
    set oy [expr {$gate eq "top" ? $yc + $step : $yc - $step}]
    set ox [expr {$x0 + $span / 2.0}]

    set params [list w $w l $l nf $nf m 1 guard 0 viagate 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate ne "top"}]]
    set cell [kit_cell $model $params]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [unit $ox] [unit $oy]
    identify $name
    select clear

    # gates joined in li out to the pad
    set ygate [gy $gaterow]
    rect locali [expr {$x0 + 0.145}] [expr {$ygate - 0.085}] [expr {$xg + 0.085}] [expr {$ygate + 0.085}]
    gatepad $xg $ygate
    pin $gatenet [list [list 1 [column $xg] $gaterow]]

    # strips to the bars or rails; a device with its drain on its source takes one side
    set toprail [dict get $options toprail]
    set bottomrail [dict get $options bottomrail]
    set sides [dict create top {} bottom {}]
    for {set i 0} {$i <= $nf} {incr i} {
        set net [expr {$i % 2 == 0 ? $source : $drain}]
        if {$source eq $drain} {
            set side [expr {[lindex $toprail 1] eq $net ? "top" : "bottom"}]
        } else {
            set side [expr {$net eq $up ? "top" : "bottom"}]
        }
        dict lappend sides $side $i
        dict set sidenet $side $net
    }
    set bars [dict create]
    foreach side {top bottom} {
        set list [dict get $sides $side]
        if {[llength $list] == 0} {continue}
        set net [dict get $sidenet $side]
        set rail [expr {$side eq "top" ? $toprail : $bottomrail}]
        if {[llength $rail] && [lindex $rail 1] eq $net} {
            set target [lindex $rail 0]
        } else {
            set target [expr {$side eq "top" ? $toprow : $base}]
            set end $barright
            if {[dict get $options tight]} {set end [expr {$xlast + 0.145}]}
            dict set bars $side [list $net $barleft $end $target [bar $net $barleft $end $target]]
        }
        set ytarget [gy $target]
        foreach i $list {
            set x [expr {$x0 + $i * $pitchx}]
            if {$side eq "top"} {
                strip $x $difftop $ytarget
            } else {
                strip $x $ytarget $diffbottom
            }
        }
    }

    # an n-tap under the bottom bar ties the well to it
    if {[dict get $options tap]} {
        strap nsubdiff nsubdiffcont [expr {$barleft - 0.15}] [expr {$barright + 0.15}] [gy $base] 0.16
    }

    dict set geometry $name [dict create x0 $x0 xg $xg base $base top $toprow gaterow $gaterow \
        difftop $difftop diffbottom $diffbottom p $p barleft $barleft barright $barright \
        xlast $xlast pitch $pitchx nf $nf]
    if {[dict get $options tight]} {
        return [expr {$xg + 0.27}]
    }
    return [expr {$barright + 0.29}]
}

# two multiplexer devices that share their output as one two-finger device with
# gate contacts on both sides: the left finger's gate leaves on the bottom row to
# a pad on the left, the right finger's on the top row to a pad on the right, so
# a stack of them carries its two select lines straight up. The inputs take bars
# at the bottom left and right, the output the top bar.
proc pairrows {a} {
    global sizes
    return [expr {[string match *pfet* [dict get [dict get $sizes $a] model]] ? 6 : 5}]
}

proc tgpair {a b xleft base} {
    global sizes geometry
    set size [dict get $sizes $a]
    set model [dict get $size model]
    set w [dict get $size w]
    set l [dict get $size l]
    set p [string match *pfet* $model]
    set gap [expr {$p ? 0.32 : 0.275}]
    lassign [dict get $size nets] da ga sa
    lassign [dict get [dict get $sizes $b] nets] db gb sb
    set shared [expr {$da in [list $db $sb] ? $da : $sa}]
    set ta [expr {$da eq $shared ? $sa : $da}]
    set tb [expr {$db eq $shared ? $sb : $db}]

    set pitchx [expr {$l + 0.29}]
    set cl [column [expr {$xleft + 0.16}]]
    set xgl [gx $cl]
    set x0 [expr {$xgl + 0.43}]
    set xlast [expr {$x0 + 2 * $pitchx}]
    set cr [column [expr {$xlast + 0.43}]]
    set xgr [gx $cr]
    set ybottom [gy [expr {$base + 1}]]
    set diffbottom [expr {$ybottom + $gap}]
    set difftop [expr {$diffbottom + $w}]
    set ytop [expr {$difftop + $gap}]
    set toprow [expr {$base + [pairrows $a] - 1}]
    set padrow [expr {$toprow - 1}]

    set params [list w $w l $l nf 2 m 1 guard 0 viagate 0 topc 1 botc 1]
    set cell [kit_cell $model $params]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [unit [expr {$x0 + $pitchx}]] [unit [expr {($diffbottom + $difftop) / 2.0}]]
    identify $a
    select clear

    # gates
    set finger [expr {$x0 + $pitchx / 2.0}]
    rect locali [expr {$xgl - 0.085}] [expr {$ybottom - 0.085}] [expr {$finger + $l / 2.0}] [expr {$ybottom + 0.085}]
    gatepad $xgl $ybottom
    pin $ga [list [list 1 $cl [expr {$base + 1}]]]
    set finger [expr {$finger + $pitchx}]
    set ypad [gy $padrow]
    rect locali [expr {$finger - $l / 2.0}] [expr {$ytop - 0.085}] [expr {$xgr + 0.085}] [expr {$ytop + 0.085}]
    rect locali [expr {$xgr - 0.085}] [expr {min($ytop, $ypad) - 0.085}] [expr {$xgr + 0.085}] [expr {max($ytop, $ypad) + 0.085}]
    gatepad $xgr $ypad
    pin $gb [list [list 1 $cr $padrow]]

    # inputs down, output up
    set y [gy $base]
    rect metal1 [expr {$xgl - 0.16}] [expr {$y - 0.16}] [expr {$xgl + 0.86}] [expr {$y + 0.16}]
    pin $ta [list [list 1 [expr {$cl + 1}] $base]]
    strip $x0 $y $diffbottom
    rect metal1 [expr {$xlast - 0.145}] [expr {$y - 0.16}] [expr {$xgr + 0.16}] [expr {$y + 0.16}]
    pin $tb [list [list 1 [expr {$cr - 1}] $base]]
    strip $xlast $y $diffbottom
    set y [gy $toprow]
    rect metal1 [expr {$xgl - 0.16}] [expr {$y - 0.16}] [expr {$xgr + 0.16}] [expr {$y + 0.16}]
    set nodes {}
    for {set i [expr {$cl + 1}]} {$i < $cr} {incr i} {lappend nodes [list 1 $i $toprow]}
    pin $shared $nodes
    strip [expr {$x0 + $pitchx}] $difftop $y

    dict set geometry $a [dict create x0 $x0 xg $xgr base $base top $toprow difftop $difftop p $p]
    return [expr {$xgr + 0.45}]
}

# poly resistors lying along a row: each lane is a chain in series from left to
# right, joined head to head in met1
proc lane {names x j} {
    global sizes
    set y [gy $j]
    set previous {}
    set open {}
    foreach name $names next [concat [lrange $names 1 end] {{}}] {
        set size [dict get $sizes $name]
        set model [dict get $size model]
        set l [dict get $size l]
        regexp {_([0-9]+)p([0-9]+)$} $model -> whole fraction
        set w $whole.$fraction
        set wide [expr {$w > 1.0}]
        lassign [dict get $size nets] a b
        if {$open ne "" && $b eq [lindex $open 0]} {
            lassign [list $b $a] a b
        } elseif {$next ne "" && $a in [lrange [dict get [dict get $sizes $next] nets] 0 1]} {
            lassign [list $b $a] a b
        }
        set params [list w $w l $l nx 1 guard 0]
        set cell [kit_cell $model $params]
        set xc [expr {$x + $l / 2.0 + 2.08}]
        box values 0 0 0 0
        getcell $cell 90 child 0 0 parent [unit $xc] [unit $y]
        identify $name
        select clear

        # heads as met1 pads on the grid rows they cover
        set half [expr {$wide ? $w / 2.0 - 0.02 : 0.16}]
        set left [list [expr {$x + 0.03}] [expr {$x + 2.135}]]
        set right [list [expr {$xc + $l / 2.0 - 0.055}] [expr {$x + $l + 4.13}]]
        foreach head [list $left $right] {
            rect metal1 [lindex $head 0] [expr {$y - $half}] [lindex $head 1] [expr {$y + $half}]
        }
        if {$open ne "" && [lindex $open 0] eq $a} {
            lassign $open net x1
            rect metal1 $x1 [expr {$y - $half}] [lindex $left 1] [expr {$y + $half}]
            headpin $net $x1 [lindex $left 1] $y $half
        } else {
            if {$open ne ""} {
                headpin {*}$open $y $half
            }
            headpin $a {*}$left $y $half
        }
        if {$next eq ""} {
            headpin $b {*}$right $y $half
        }
        set open [list $b {*}$right]
        set x [expr {$x + $l + 4.16 + 0.52}]
    }
    return [expr {$x - 0.52}]
}

# rows of stacks; the first device of a stack sits against the row's rail, and a
# group that overflows the row goes on in a new stack to the right. In a stack
# a net that two neighbours share faces across, and their bars are joined.
proc stacks {columns x row} {
    global rows options sizes bars
    lassign [dict get $rows $row] wmax railrow railnet low high
    set down [expr {$railrow > $high}]
    set spread 0
    foreach column $columns {
        if {[lindex $column 0] eq "spread"} {
            set spread [lindex $column 1]
            continue
        }
        if {[string is double -strict $column]} {
            set x [expr {$x + $column}]
            continue
        }
        if {[lindex $column 0] eq "@"} {
            set x [{*}[lrange $column 1 end] $x]
            continue
        }
        set right $x
        set next [expr {$down ? $high : $low}]
        set previous $railnet
        set last {}
        set count [llength $column]
        for {set n 0} {$n < $count} {incr n} {
            set name [lindex $column $n]
            if {[string match *+* $name]} {
                lassign [split $name +] a b
                set height [pairrows $a]
                set base [expr {$down ? $next - $height + 1 : $next}]
                if {$base < $low || $base + $height - 1 > $high} {
                    set x [expr {$right + $spread}]
                    set next [expr {$down ? $high : $low}]
                    set base [expr {$down ? $next - $height + 1 : $next}]
                }
                set right [expr {max($right, [tgpair $a $b $x $base])}]
                set next [expr {$down ? $base - 2 : $base + $height + 1}]
                set previous -
                set last {}
                continue
            }
            set extra {}
            if {[info exists options($name)]} {set extra $options($name)}
            set tap [expr {[dict exists $extra tap] && [dict get $extra tap]}]
            set plan [plan $name $wmax [expr {$tap ? 0.48 : 0.30}]]
            set k [dict get $plan k]
            set base [expr {$down ? $next - $k - 1 : $next}]
            if {$n > 0 && ($base < $low || $base + $k + 1 > $high)} {
                set x [expr {$right + $spread}]
                set next [expr {$down ? $high : $low}]
                set base [expr {$down ? $next - $k - 1 : $next}]
                set previous $railnet
                set last {}
            }
            if {$base < $low || $base + $k + 1 > $high} {
                error "$name does not fit in row $row"
            }

            # the net toward the previous device or the rail, the other away
            lassign [dict get $plan nets] drain gate source
            set following {}
            if {$n + 1 < $count} {
                set following [lrange [dict get [dict get $sizes [lindex $column [expr {$n + 1}]]] nets] 0 2]
            }
            if {$previous eq $source || $previous eq $drain} {
                set toward $previous
            } elseif {$drain in $following && $drain ne $gate} {
                set toward $source
            } else {
                set toward $drain
            }
            set away [expr {$toward eq $drain ? $source : $drain}]
            set args [list up [expr {$down ? $toward : $away}]]
            if {$last eq {}} {
                lappend args [expr {$down ? "toprail" : "bottomrail"}] [list $railrow $railnet]
            }
            set end [mos $name $x $base $wmax {*}$args {*}$extra]
            set right [expr {max($right, $end)}]

            set facing [expr {$down ? "top" : "bottom"}]
            if {[llength $last] && [dict exists $bars $facing] && [lindex [dict get $bars $facing] 0] eq [lindex $last 0]} {
                joinbars $last [dict get $bars $facing]
            }
            set away [expr {$down ? "bottom" : "top"}]
            set last {}
            if {[dict exists $bars $away]} {set last [dict get $bars $away]}
            set previous [expr {[llength $last] ? [lindex $last 0] : "-"}]
            set next [expr {$down ? $base - 1 : $base + $k + 2}]
        }
        set x $right
    }
    return $x
}

# two pins of a net that a drawn wire joins become one
proc mergepins {net nodes1 nodes2} {
    global pins
    set list [dict get $pins $net]
    set list [lsearch -all -inline -not -exact $list $nodes1]
    set list [lsearch -all -inline -not -exact $list $nodes2]
    dict set pins $net [concat $list [list [concat $nodes1 $nodes2]]]
}

# two bars of one net on neighbouring rows become one pin
proc joinbars {a b} {
    lassign $a net x1 x2 j1 nodes1
    lassign $b - x3 x4 j2 nodes2
    set left [expr {max($x1, $x3)}]
    set right [expr {min($x2, $x4)}]
    rect metal1 $left [expr {min([gy $j1], [gy $j2])}] $right [expr {max([gy $j1], [gy $j2])}]
    mergepins $net $nodes1 $nodes2
}


# a mim in units of one height side by side on one met3 plate, their top plates
# reached by met4 tabs below the plate; the units' area adds up to the schematic's
proc mim {name x yc l} {
    global sizes
    set size [dict get $sizes $name]
    set area [expr {[dict get $size w] * [dict get $size l]}]
    set count [expr {int(ceil($area / ($l * 25.0) - 1e-9))}]
    set w [expr {round(200.0 * $area / ($count * $l)) / 200.0}]
    set params [list w $w l $l nx 1 ny 1]
    set cell [kit_cell sky130_fd_pr__cap_mim_m3_1 $params]
    set unit [expr {$w + 1.86}]
    set tabs {}
    set caps {}
    for {set n 0} {$n < $count} {incr n} {
        set xc [expr {$x + $unit / 2.0 + $n * ($unit + 1.2)}]
        box values 0 0 0 0
        getcell $cell 0 child 0 0 parent [unit $xc] [unit $yc]
        identify ${name}_$n
        select clear
        set left [expr {$xc - $unit / 2.0 + 0.2}]
        lappend tabs [expr {$left + 1.7}]
        lappend caps [list $left [expr {$yc - $l / 2.0}] [expr {$left + $w}] [expr {$yc + $l / 2.0}]]
    }
    set x2 [expr {$x + $count * $unit + ($count - 1) * 1.2}]
    rect metal3 $x [expr {$yc - $l / 2.0 - 0.2}] $x2 [expr {$yc + $l / 2.0 + 0.2}]
    return [list $x $x2 $tabs $caps]
}

# via arrays from a met1 head pad up to met4, with the net's own nodes on met2 to met4 over it
proc riser {net x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4} {rect $layer $x1 $y1 $x2 $y2}
    rect via1 [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    rect via2 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect via3 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    foreach layer {2 3 4} {block $layer $x1 $y1 $x2 $y2 $net}
}

# a met4 wire of the net, kept from the router
proc line4 {net x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    block 4 $x1 $y1 $x2 $y2 $net
}

# router: every net joins its pins into one tree over the devices, on met2 and
# met4 upright and met3 along the rows

# mark the nodes whose pads would come too close to a drawn rectangle
proc block {layer x1 y1 x2 y2 net {space 0}} {
    global owner top right
    switch $layer {
        2 {lassign {0.16 0.19 0.14} hx hy gap}
        3 {lassign {0.21 0.21 0.3} hx hy gap}
        4 {lassign {0.165 0.165 0.3} hx hy gap}
    }
    if {$space > 0} {set gap $space}
    for {set i [expr {max(0, [column [expr {$x1 - $hx - $gap}]])}]} {$i <= $right && [gx $i] < $x2 + $hx + $gap} {incr i} {
        for {set j [expr {max(0, [row [expr {$y1 - $hy - $gap}]])}]} {$j <= $top && [gy $j] < $y2 + $hy + $gap} {incr j} {
            set x [gx $i]
            set y [gy $j]
            if {$x - $hx < $x2 + $gap && $x + $hx > $x1 - $gap && $y - $hy < $y2 + $gap && $y + $hy > $y1 - $gap} {
                set inside [expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}]
                set key $layer,$i,$j
                if {$inside && $net ne "#" && (![info exists owner($key)] || $owner($key) eq $net)} {
                    set owner($key) $net
                } elseif {![info exists owner($key)] || $owner($key) ne $net} {
                    set owner($key) #
                }
            }
        }
    }
}

# one node of every met1 pin is its own, so that no other net covers the pin
proc reserve {} {
    global pins owner access
    dict for {net list} $pins {
        foreach pin $list {
            if {[lindex $pin 0 0] != 1} {
                foreach node $pin {
                    lassign $node layer i j
                    set owner($layer,$i,$j) $net
                }
                continue
            }
            foreach node $pin {
                lassign $node layer i j
                if {![info exists access(2,$i,$j)]} {set access(2,$i,$j) $net}
            }
            set count [llength $pin]
            set found 0
            for {set n 0} {$n < $count && !$found} {incr n} {
                set k [expr {$count / 2 + ($n % 2 ? -($n + 1) / 2 : $n / 2)}]
                if {$k < 0 || $k >= $count} {continue}
                lassign [lindex $pin $k] layer i j
                if {![info exists owner(2,$i,$j)] || $owner(2,$i,$j) eq $net} {
                    set owner(2,$i,$j) $net
                    if {![info exists access(3,$i,$j)]} {set access(3,$i,$j) $net}
                    set found 1
                }
            }
            if {!$found} {error "a pin of $net at $pin has no free node"}
        }
    }
}

# a* from a pin's nodes to the net's tree; state 5 is met3 reached through a
# via, which may not take another at once (met3 area)
proc search {net sources targetname} {
    global owner access right top history usage factor
    upvar $targetname target
    set bi1 1000000
    set bj1 1000000
    set bi2 -1
    set bj2 -1
    foreach key [array names target] {
        lassign [split $key ,] layer i j
        if {$i < $bi1} {set bi1 $i}
        if {$i > $bi2} {set bi2 $i}
        if {$j < $bj1} {set bj1 $j}
        if {$j > $bj2} {set bj2 $j}
    }
    array set cost {}
    array set from {}
    array set queue {}
    set fmin 1000000
    foreach source $sources {
        lassign $source layer i j c
        set key $layer,$i,$j
        set cost($key) $c
        set from($key) {}
        set dx [expr {$i < $bi1 ? $bi1 - $i : ($i > $bi2 ? $i - $bi2 : 0)}]
        set dy [expr {$j < $bj1 ? $bj1 - $j : ($j > $bj2 ? $j - $bj2 : 0)}]
        set f [expr {$c + 2 * ($dx + $dy)}]
        lappend queue($f) $key
        if {$f < $fmin} {set fmin $f}
    }
    set expanded 0
    set limit [expr {$fmin + 20000}]
    while {$fmin <= $limit} {
        if {![info exists queue($fmin)] || [llength $queue($fmin)] == 0} {
            unset -nocomplain queue($fmin)
            incr fmin
            continue
        }
        set key [lindex $queue($fmin) end]
        set queue($fmin) [lreplace $queue($fmin)[set queue($fmin) {}] end end]
        lassign [split $key ,] layer i j
        set c $cost($key)
        set dx [expr {$i < $bi1 ? $bi1 - $i : ($i > $bi2 ? $i - $bi2 : 0)}]
        set dy [expr {$j < $bj1 ? $bj1 - $j : ($j > $bj2 ? $j - $bj2 : 0)}]
        if {$c + 2 * ($dx + $dy) > $fmin} {continue}
        set node [expr {$layer == 5 ? 3 : $layer}],$i,$j
        if {[info exists target($node)]} {
            set path {}
            while {$key ne ""} {
                lassign [split $key ,] layer i j
                set path [linsert $path 0 [list [expr {$layer == 5 ? 3 : $layer}] $i $j]]
                set key $from($key)
            }
            return $path
        }
        if {[incr expanded] > 600000} {break}
        # state 5 is met3 reached through a via, which may not take another
        switch $layer {
            2 {set moves [list 2 $i [expr {$j + 1}] 2 2 $i [expr {$j - 1}] 2 \
                2 [expr {$i + 1}] $j 5 2 [expr {$i - 1}] $j 5 5 $i $j 5]}
            3 {set moves [list 3 [expr {$i + 1}] $j 2 3 [expr {$i - 1}] $j 2 \
                3 $i [expr {$j + 1}] 5 3 $i [expr {$j - 1}] 5 2 $i $j 5 4 $i $j 5]}
            5 {set moves [list 3 [expr {$i + 1}] $j 2 3 [expr {$i - 1}] $j 2 \
                3 $i [expr {$j + 1}] 5 3 $i [expr {$j - 1}] 5]}
            4 {set moves [list 4 $i [expr {$j + 1}] 2 4 $i [expr {$j - 1}] 2 \
                4 [expr {$i + 1}] $j 5 4 [expr {$i - 1}] $j 5 5 $i $j 5]}
        }
        foreach {nl ni nj step} $moves {
            if {$ni < 0 || $nj < 0 || $ni > $right || $nj > $top} {continue}
            set next $nl,$ni,$nj
            set node [expr {$nl == 5 ? 3 : $nl}],$ni,$nj
            if {[info exists owner($node)] && $owner($node) ne $net} {continue}
            if {[info exists access($node)] && $access($node) ne $net} {incr step 4}
            if {[info exists history($node)]} {incr step $history($node)}
            if {[info exists usage($node)]} {
                incr step [expr {$factor * [llength $usage($node)]}]
            }
            set nc [expr {$c + $step}]
            if {[info exists cost($next)] && $cost($next) <= $nc} {continue}
            set cost($next) $nc
            set from($next) $key
            set dx [expr {$ni < $bi1 ? $bi1 - $ni : ($ni > $bi2 ? $ni - $bi2 : 0)}]
            set dy [expr {$nj < $bj1 ? $bj1 - $nj : ($nj > $bj2 ? $nj - $bj2 : 0)}]
            lappend queue([expr {$nc + 2 * ($dx + $dy)}]) $next
        }
    }
    return {}
}

# nodes a pin offers: met1 pins on met2 through a via1, metal pins as they are
proc offer {net pin} {
    global owner
    set nodes {}
    foreach node $pin {
        lassign $node layer i j
        set l [expr {$layer == 1 ? 2 : $layer}]
        if {[info exists owner($l,$i,$j)] && $owner($l,$i,$j) ne $net} {continue}
        lappend nodes [list $l $i $j [expr {$layer == 1 ? "a" : "w"}]]
    }
    return $nodes
}

proc route {net} {
    global pins usage routed
    ripup $net
    set list [lsort -command {apply {{a b} {expr {[llength $b] - [llength $a]}}}} [dict get $pins $net]]
    array set target {}
    foreach node [offer $net [lindex $list 0]] {
        lassign $node layer i j kind
        set target($layer,$i,$j) $kind
    }
    lassign [lindex $list 0 0] layer ci cj
    set rest [lsort -command [list apply {{ci cj a b} {
        lassign [lindex $a 0] la ia ja
        lassign [lindex $b 0] lb ib jb
        expr {abs($ia - $ci) + abs($ja - $cj) - abs($ib - $ci) - abs($jb - $cj)}
    }} $ci $cj] [lrange $list 1 end]]
    set nodes {}
    set vias {}
    array set mine {}
    foreach pin $rest {
        set sources {}
        set joined 0
        foreach node [offer $net $pin] {
            lassign $node layer i j kind
            if {!$joined && [info exists target($layer,$i,$j)]} {
                # a wire of the net passing over a met1 pin takes a via there
                if {$kind eq "a" && $target($layer,$i,$j) eq "w"} {
                    lappend vias 1,$i,$j
                }
                set joined 1
            }
            lappend sources [list $layer $i $j [expr {$kind eq "a" ? 2 : 0}] $kind]
        }
        if {!$joined} {
            set path [search $net $sources target]
            if {[llength $path] == 0} {
                dict set routed $net [list $nodes $vias]
                foreach key $nodes {lappend usage($key) $net}
                return [lindex $pin 0]
            }
            lassign [lindex $path 0] layer i j
            foreach source $sources {
                if {[lrange $source 0 2] eq [list $layer $i $j] && [lindex $source 4] eq "a"} {
                    lappend vias 1,$i,$j
                }
            }
            lassign [lindex $path end] layer i j
            if {$target($layer,$i,$j) eq "a"} {
                lappend vias 1,$i,$j
            }
            set previous {}
            foreach node $path {
                lassign $node layer i j
                if {![info exists mine($layer,$i,$j)]} {
                    set mine($layer,$i,$j) 1
                    lappend nodes $layer,$i,$j
                }
                set target($layer,$i,$j) w
                if {[llength $previous] && [lindex $previous 0] != $layer} {
                    lappend vias [expr {min($layer, [lindex $previous 0])}],$i,$j
                }
                set previous $node
            }
        }
        foreach node [offer $net $pin] {
            lassign $node layer i j kind
            if {![info exists target($layer,$i,$j)]} {set target($layer,$i,$j) $kind}
        }
    }
    dict set routed $net [list $nodes $vias]
    foreach key $nodes {lappend usage($key) $net}
    return {}
}

proc ripup {net} {
    global routed usage
    if {![dict exists $routed $net]} {return}
    foreach key [lindex [dict get $routed $net] 0] {
        set list [lsearch -all -inline -not -exact $usage($key) $net]
        if {[llength $list]} {
            set usage($key) $list
        } else {
            unset usage($key)
        }
    }
    dict unset routed $net
}

# via3 with its met3 longer up and down, so that neighbours in a row keep apart
proc upright3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc draw {} {
    global routed
    array set used {}
    dict for {net item} $routed {
        lassign $item nodes vias
        foreach key $nodes {set used($key) $net}
        foreach key $vias {
            lassign [split $key ,] level i j
            switch $level {
                1 {via1 [gx $i] [gy $j]}
                2 {via2 [gx $i] [gy $j]}
                3 {upright3 [gx $i] [gy $j]}
            }
        }
    }
    foreach key [array names used] {
        lassign [split $key ,] layer i j
        set net $used($key)
        set half [expr {$layer == 2 ? 0.13 : 0.15}]
        set type metal$layer
        set east $layer,[expr {$i + 1}],$j
        if {[info exists used($east)] && $used($east) eq $net} {
            rect $type [expr {[gx $i] - $half}] [expr {[gy $j] - $half}] [expr {[gx [expr {$i + 1}]] + $half}] [expr {[gy $j] + $half}]
        }
        set north $layer,$i,[expr {$j + 1}]
        if {[info exists used($north)] && $used($north) eq $net} {
            rect $type [expr {[gx $i] - $half}] [expr {[gy $j] - $half}] [expr {[gx $i] + $half}] [expr {[gy [expr {$j + 1}]] + $half}]
        }
        # four nodes of one net in a square would ring a hole under the metal's least hole area
        set corner $layer,[expr {$i + 1}],[expr {$j + 1}]
        if {[info exists used($east)] && [info exists used($north)] && [info exists used($corner)]
            && $used($east) eq $net && $used($north) eq $net && $used($corner) eq $net} {
            rect $type [gx $i] [gy $j] [gx [expr {$i + 1}]] [gy [expr {$j + 1}]]
        }
    }
}

# route, short nets first and the supplies last
proc negotiate {} {
    global pins history usage routed factor
    reserve
    set order {}
    dict for {net list} $pins {
        if {[llength $list] < 2} {continue}
        set is {}
        set js {}
        foreach pin $list {
            foreach node $pin {
                lappend is [lindex $node 1]
                lappend js [lindex $node 2]
            }
        }
        set span [expr {[tcl::mathfunc::max {*}$is] - [tcl::mathfunc::min {*}$is] + [tcl::mathfunc::max {*}$js] - [tcl::mathfunc::min {*}$js]}]
        if {$net in {vss vdd}} {set span 100000}
        lappend order [list $net $span]
    }
    set order [lmap item [lsort -integer -index 1 $order] {lindex $item 0}]

    # negotiated congestion: nets may share a node at a price that grows, and a node
    # that stays shared costs more on every pass; every tenth pass routes all again
    array set history {}
    array set usage {}
    set routed [dict create]
    set factor 2
    set queue $order
    for {set pass 0} {$pass < 60} {incr pass} {
        set failed {}
        foreach net $queue {
            set stuck [route $net]
            if {[llength $stuck]} {
                lappend failed $net $stuck
            }
        }
        set shared {}
        foreach key [array names usage] {
            if {[llength $usage($key)] > 1} {
                lappend shared $key
                set history($key) [expr {[info exists history($key)] ? $history($key) + 3 : 3}]
            }
        }
        if {[llength $failed] == 0 && [llength $shared] == 0} {break}
        puts "pass $pass: [llength $shared] shared nodes, failed [dict keys $failed]"
        set queue [dict keys $failed]
        foreach key $shared {
            foreach net $usage($key) {
                if {$net ni $queue} {lappend queue $net}
            }
        }
        if {$pass % 10 == 9} {set queue $order}
        set factor [expr {min(80, int($factor * 1.3) + 1)}]
    }
    if {[llength $failed] || [llength $shared]} {
        error "routing failed: [dict keys $failed] unrouted, [llength $shared] nodes shared"
    }
}

