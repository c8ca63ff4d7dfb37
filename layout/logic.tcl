drc off
units internal
snap internal

source [file join [file dirname [info script]] common.tcl]

# one row for every logic cell: columns alternate diffusion contacts and gates at half
# the gate pitch, n devices at the bottom under VSS and p devices at the top under VDD
set half 0.4
set height 5.76
set rail 0.48
set gatelength 0.35
set nbottom 0.70
set pbottom 4.0
set ntop 1.365
set ptop 5.02
set wellbottom 2.6
set tracks {1.64 1.98 2.32 2.66 3.0 3.34 3.68}

# net, device, net, ... from left to right; a "|" breaks the diffusion for one gate slot
set rows(cell_inv) {
    p {vdd xp y}
    n {vss xn y}
}
set rows(cell_nand2) {
    p {y xpc vdd xpa y xpb vdd}
    n {vss xnc vss xna x xnb y}
}
set rows(cell_nor2) {
    p {vdd xpa x xpb y}
    n {vss xna y xnb vss}
}
set rows(cell_dff) {
    p {clkn xpc1 vdd xpc2 clkp | vdd xpm1 xm xpm2 mb xpk1 xk xpk2 vdd xpi1 m | sb xpi2 vdd xps1 xs xps2 s xpt1 xt xpt2 vdd xpq1 q xpq2 vdd}
    n {clkn xnc1 vss xnc2 clkp | vss xnm1 ym xnm2 mb xnk1 yk xnk2 vss xni1 m | sb xni2 vss xns1 ys xns2 s xnt1 yt xnt2 vss xnq1 q xnq2 vss}
}

# li tracks between the rows, numbered from the bottom; where the clock gates are split,
# a net takes its n gates on its lower track and its p gates on its upper one
set routes(cell_inv) {a 4}
set routes(cell_nand2) {x 1 a 3 b 5 y 4}
set routes(cell_nor2) {a 3 b 5 y 4}
set routes(cell_dff) {clkn {1 7} clkp {2 6} clk 3 d 3 mb 3 m 4 sb 4 s 5}

# decoder strip: cells left to right, and the met3 tracks over them
set order(therm3) {xinv2 xinv1 xnor10 xnand10 xg1 xf1 xg2 xf2 xg3 xf3 xf4 xg5 xf5 xg6 xf6 xg7 xf7}
set lanes {0.55 1.18 1.81 2.44 3.07 3.70 4.33 4.96}

proc column {j} {
    global half
    return [expr {$half * ($j + 1)}]
}

proc licons {bottom width} {
    set count [expr {int(floor(($width - 0.29) / 0.34 + 1e-6)) + 1}]
    set first [expr {$bottom + $width / 2.0 - ($count - 1) * 0.17}]
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lappend ys [expr {$first + $i * 0.34}]
    }
    return $ys
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $name c $layer
    port make $index
}

proc logic_cell {cellname} {
    global rows routes tracks half height rail gatelength nbottom pbottom ntop ptop wellbottom
    global pins widths
    set path netlist/$cellname.spice
    set devices [read_sizes $path]
    set ports [read_ports $path $cellname]
    set names [dict create]
    foreach port $ports {
        dict set names [string tolower $port] $port
    }
    set route [dict create {*}$routes($cellname)]
    set p [dict get $rows($cellname) p]
    set n [dict get $rows($cellname) n]
    set last [expr {[llength $p] - 1}]
    if {[llength $n] != [llength $p] || $last % 2} {
        error "$cellname: the rows must be of equal, odd length"
    }
    set width [expr {$half * ($last + 3)}]
    set pincolumn [expr {$last + 1}]

    # every device once, in a slot that matches its terminals
    set placed {}
    set size [dict create]
    for {set j 1} {$j < $last} {incr j 2} {
        foreach row {p n} tokens [list $p $n] supply {vdd vss} {
            set name [lindex $tokens $j]
            if {$name eq "|"} {
                if {[lindex $p $j] ne "|" || [lindex $n $j] ne "|"} {
                    error "$cellname: the break at slot $j is not in both rows"
                }
                continue
            }
            if {![dict exists $devices $name]} {
                error "$cellname: $name is not in $path"
            }
            set device [dict get $devices $name]
            if {![dict exists $device w] || ![dict exists $device l]} {
                error "$cellname: $name has no numeric W and L"
            }
            lassign [dict get $device nets] drain gate source bulk
            set left [lindex $tokens [expr {$j - 1}]]
            set right [lindex $tokens [expr {$j + 1}]]
            if {!(($drain eq $left && $source eq $right) || ($drain eq $right && $source eq $left))} {
                error "$cellname: $name joins $drain and $source, not $left and $right"
            }
            set model [expr {$row eq "p" ? "sky130_fd_pr__pfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8_lvt"}]
            if {[dict get $device model] ne $model || $bulk ne $supply} {
                error "$cellname: $name must be a $model on [string toupper $supply]"
            }
            if {abs([dict get $device l] - $gatelength) > 1e-6} {
                error "$cellname: $name has L [dict get $device l], the row is drawn for $gatelength"
            }
            set w [dict get $device w]
            set limit [expr {$row eq "p" ? $ptop - $pbottom : $ntop - $nbottom}]
            if {$w > $limit + 1e-6 || $w < 0.42} {
                error "$cellname: $name has W $w, the row holds 0.42 to $limit"
            }
            dict set size $row $j $w
            dict set gates $row $j $gate
            lappend placed $name
        }
    }
    foreach name [dict keys $devices] {
        if {[llength [lsearch -all $placed $name]] != 1} {
            error "$cellname: $name is placed [llength [lsearch -all $placed $name]] times"
        }
    }

    # diffusion segments, one width a row in each
    set segments {}
    set start 0
    for {set j 1} {$j <= $last + 1} {incr j 2} {
        if {$j > $last || [lindex $p $j] eq "|"} {
            lappend segments [list $start [expr {$j - 1}]]
            set start [expr {$j + 1}]
        }
    }
    foreach segment $segments {
        lassign $segment first final
        foreach row {p n} {
            set widthset {}
            for {set j [expr {$first + 1}]} {$j < $final} {incr j 2} {
                lappend widthset [dict get $size $row $j]
            }
            if {[llength [lsort -unique -real $widthset]] != 1} {
                error "$cellname: the $row devices of columns $first to $final differ in width"
            }
            for {set j $first} {$j <= $final} {incr j} {
                dict set size $row $j [lindex $widthset 0]
            }
        }
    }

    # connection points of each net: contacts, gates, pins
    set points [dict create]
    for {set j 0} {$j <= $last} {incr j} {
        if {$j % 2 == 0} {
            foreach row {p n} tokens [list $p $n] supply {vdd vss} {
                set net [lindex $tokens $j]
                if {$net ne $supply} {
                    dict lappend points $net [list contact $j $row]
                }
            }
        } elseif {[lindex $p $j] ne "|"} {
            set gp [dict get $gates p $j]
            set gn [dict get $gates n $j]
            if {$gp eq $gn} {
                dict lappend points $gp [list gate $j both]
            } else {
                dict lappend points $gn [list gate $j n]
                dict lappend points $gp [list gate $j p]
            }
        }
    }
    set wired [dict create]
    dict for {net list} $points {
        set columns [lsort -unique [lmap point $list {lindex $point 1}]]
        set kinds [lsort -unique [lmap point $list {lindex $point 0}]]
        if {[llength $list] == 1 && ![dict exists $names $net]} {
            continue
        }
        dict set wired $net $list
        if {([llength $columns] > 1 || "gate" in $kinds) && ![dict exists $route $net]} {
            error "$cellname: net $net needs a track"
        }
    }

    set pins($cellname) [dict create]
    set widths($cellname) $width
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    # rails, taps and well
    rect nwell 0 $wellbottom $width $height
    foreach {y layer} [list 0 VSS [expr {$height - $rail}] VDD] {
        rect locali 0 $y $width [expr {$y + $rail}]
        rect metal1 0 $y $width [expr {$y + $rail}]
    }
    set edge [expr {$half - 0.085}]
    set tapwidth [expr {$width - $edge}]
    rect psubdiff [expr {$edge - 0.125}] 0.125 [expr {$tapwidth + 0.125}] 0.415
    rect psubdiffcont $edge 0.185 $tapwidth 0.355
    rect mcon $edge 0.185 $tapwidth 0.355
    rect nsubdiff [expr {$edge - 0.125}] 5.29 [expr {$tapwidth + 0.125}] 5.58
    rect nsubdiffcont $edge 5.35 $tapwidth 5.52
    rect mcon $edge 5.35 $tapwidth 5.52

    # diffusion
    foreach segment $segments {
        lassign $segment first final
        set x1 [expr {[column $first] - 0.15}]
        set x2 [expr {[column $final] + 0.15}]
        rect ndiffusion $x1 $nbottom $x2 [expr {$nbottom + [dict get $size n $first]}]
        rect pdiffusion $x1 $pbottom $x2 [expr {$pbottom + [dict get $size p $first]}]
    }

    # gates, split where the n and p gates differ
    set low [expr {$nbottom - 0.13}]
    for {set j 1} {$j < $last} {incr j 2} {
        if {[lindex $p $j] eq "|"} {
            continue
        }
        set x [column $j]
        set x1 [expr {$x - $gatelength / 2.0}]
        set x2 [expr {$x + $gatelength / 2.0}]
        set ntop_j [expr {$nbottom + [dict get $size n $j]}]
        set ptop_j [expr {$pbottom + [dict get $size p $j]}]
        set high [expr {$ptop_j + 0.13}]
        set gp [dict get $gates p $j]
        set gn [dict get $gates n $j]
        set tn [lindex $tracks [expr {[lindex [dict get $route $gn] 0] - 1}]]
        set tp [lindex $tracks [expr {[lindex [dict get $route $gp] end] - 1}]]
        if {$gp eq $gn} {
            rect poly $x1 $low $x2 $high
            rect pcontact [expr {$x - 0.085}] [expr {$tn - 0.085}] [expr {$x + 0.085}] [expr {$tn + 0.085}]
        } else {
            if {$tp - $tn < 0.48} {
                error "$cellname: the split gate at column $j needs its tracks 0.48 um apart"
            }
            rect poly $x1 $low $x2 [expr {$tn + 0.135}]
            rect poly $x1 [expr {$tp - 0.135}] $x2 $high
            foreach y [list $tn $tp] {
                rect pcontact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
        rect nfetlvt $x1 $nbottom $x2 $ntop_j
        rect pfetlvt $x1 $pbottom $x2 $ptop_j
    }

    # diffusion contacts; the mcon of a row sits on its licon nearest the middle
    set mconat [dict create]
    for {set j 0} {$j <= $last} {incr j 2} {
        set x [column $j]
        foreach row {p n} tokens [list $p $n] supply {vdd vss} {
            set net [lindex $tokens $j]
            if {$net ne $supply && ![dict exists $wired $net]} {
                continue
            }
            set bottom [expr {$row eq "p" ? $pbottom : $nbottom}]
            set ys [licons $bottom [dict get $size $row $j]]
            set type [expr {$row eq "p" ? "pdiffc" : "ndiffc"}]
            foreach y $ys {
                rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            set y1 [expr {[lindex $ys 0] - 0.165}]
            set y2 [expr {[lindex $ys end] + 0.165}]
            rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
            if {$net eq "vss"} {
                rect locali [expr {$x - 0.085}] [expr {$rail / 2.0}] [expr {$x + 0.085}] $y1
            } elseif {$net eq "vdd"} {
                rect locali [expr {$x - 0.085}] $y2 [expr {$x + 0.085}] [expr {$height - $rail / 2.0}]
            } else {
                dict set mconat $j $row [expr {$row eq "p" ? [lindex $ys 0] : [lindex $ys end]}]
            }
        }
    }

    # li tracks
    set segments_on [dict create]
    dict for {net list} $wired {
        if {![dict exists $route $net]} {
            continue
        }
        set own [dict get $route $net]
        foreach point $list {
            lassign $point kind j side
            if {$kind eq "contact"} {
                set on $own
            } elseif {$side eq "p"} {
                set on [lindex $own end]
            } else {
                set on [lindex $own 0]
            }
            foreach track $on {
                dict lappend segments_on $track $net [column $j]
            }
        }
    }
    dict for {track list} $segments_on {
        set spans [dict create]
        foreach {net x} $list {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] x1 x2
                dict set spans $net [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set sorted [lsort -real -index 1 [lmap {net span} $spans {list $net {*}$span}]]
        set previous -1e9
        foreach span $sorted {
            lassign $span net x1 x2
            if {$x1 - 0.18 - $previous < 0.17 - 1e-6} {
                error "$cellname: net $net runs into another on track $track"
            }
            set previous [expr {$x2 + 0.18}]
            set y [lindex $tracks [expr {$track - 1}]]
            rect locali [expr {$x1 - 0.18}] [expr {$y - 0.085}] [expr {$x2 + 0.18}] [expr {$y + 0.085}]
        }
    }

    # metal1 columns from the contacts to the tracks of their net
    dict for {j byrow} $mconat {
        set columns [dict create]
        foreach row {p n} tokens [list $p $n] {
            if {[dict exists $byrow $row]} {
                dict lappend columns [lindex $tokens $j] [dict get $byrow $row]
            }
        }
        set x [column $j]
        set taken {}
        dict for {net ys} $columns {
            if {[dict exists $route $net]} {
                foreach track [dict get $route $net] {
                    lappend ys [lindex $tracks [expr {$track - 1}]]
                }
            }
            set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.145}]
            set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.145}]
            foreach span $taken {
                if {$y1 < [lindex $span 1] + 0.14 && $y2 > [lindex $span 0] - 0.14} {
                    error "$cellname: two nets meet in metal1 at column $j"
                }
            }
            lappend taken [list $y1 $y2]
            rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            foreach y $ys {
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
        }
    }

    # pins: an input at its first gate, an output carried to the column right of the row
    set index 1
    foreach port $ports {
        set net [string tolower $port]
        if {$net eq "vdd" || $net eq "vss"} {
            set y [expr {$net eq "vss" ? 0 : $height - $rail}]
            label_port $port metal1 0 $y $width [expr {$y + $rail}] $index
            incr index
            continue
        }
        if {![dict exists $wired $net]} {
            error "$cellname: port $port connects to nothing"
        }
        set list [dict get $wired $net]
        set contacts [lsearch -all -inline -index 0 $list contact]
        if {[llength $contacts] == 0} {
            set j [tcl::mathfunc::min {*}[lmap point $list {lindex $point 1}]]
            set x [column $j]
            set y [lindex $tracks [expr {[lindex [dict get $route $net] 0] - 1}]]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            set direction input
        } else {
            set j [tcl::mathfunc::max {*}[lmap point $contacts {lindex $point 1}]]
            set row [expr {[lindex $n $j] eq $net ? "n" : "p"}]
            set y [dict get $mconat $j $row]
            set x [column $pincolumn]
            hwire metal1 [column $j] $x $y 0.145
            set direction output
        }
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        label_port $port metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] $index
        dict set pins($cellname) $net [list $x $y $direction]
        incr index
    }

    finish $cellname $width $height
}

# the strip: cells by abutment, each net on a met3 track over them, met2 down to the pins
proc decoder {cellname} {
    global order lanes pins widths height rail
    set path netlist/$cellname.spice
    set instances [read_sizes $path]
    set ports [read_ports $path $cellname]
    cellname create $cellname
    load $cellname
    box values 0 0 0 0

    set nets [dict create]
    set x 0.0
    foreach name $order($cellname) {
        if {![dict exists $instances $name]} {
            error "$cellname: $name is not in $path"
        }
        set connections [dict get [dict get $instances $name] nets]
        set leaf [lindex $connections end]
        set leafports [read_ports netlist/$leaf.spice $leaf]
        if {[llength $leafports] != [llength $connections] - 1} {
            error "$cellname: $name has [expr {[llength $connections] - 1}] connections for [llength $leafports] ports"
        }
        box values 0 0 0 0
        getcell $leaf 0 child 0 0 parent [unit $x] 0
        identify $name
        select clear
        foreach port $leafports net [lrange $connections 0 end-1] {
            set port [string tolower $port]
            if {$port eq "vdd" || $port eq "vss"} {
                if {$net ne $port} {
                    error "$cellname: $name ties its $port to $net"
                }
                continue
            }
            lassign [dict get $pins($leaf) $port] px py direction
            dict lappend nets $net [list [expr {$x + $px}] $py $direction]
        }
        set x [expr {$x + $widths($leaf)}]
    }
    if {[llength $order($cellname)] != [dict size $instances]} {
        error "$cellname: the order places [llength $order($cellname)] of [dict size $instances] instances"
    }
    set width $x

    # a track for every net of two or more pins and every input port, left edge first
    set names [dict create]
    foreach port $ports {
        dict set names [string tolower $port] $port
    }
    set spans {}
    dict for {net list} $nets {
        set xs [lmap pin $list {lindex $pin 0}]
        set directions [lsort -unique [lmap pin $list {lindex $pin 2}]]
        if {[dict exists $names $net] && $directions eq "output"} {
            continue
        }
        set x1 [expr {[dict exists $names $net] ? 0.0 : [tcl::mathfunc::min {*}$xs] - 0.2}]
        lappend spans [list $net $x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]]
    }
    set ends [lmap lane $lanes {expr {-1e9}}]
    set lane_of [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set found -1
        for {set k 0} {$k < [llength $lanes]} {incr k} {
            if {$x1 - [lindex $ends $k] >= 0.3 - 1e-6} {
                set found $k
                break
            }
        }
        if {$found < 0} {
            error "$cellname: no met3 track is free for $net"
        }
        lset ends $found $x2
        set y [lindex $lanes $found]
        dict set lane_of $net $y
        rect metal3 $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    }

    set index 1
    foreach port $ports {
        set net [string tolower $port]
        if {$net eq "vdd" || $net eq "vss"} {
            set y [expr {$net eq "vss" ? 0 : $height - $rail}]
            rect metal1 0 $y $width [expr {$y + $rail}]
            label_port $port metal1 0 $y $width [expr {$y + $rail}] $index
        } elseif {[dict exists $lane_of $net]} {
            set y [dict get $lane_of $net]
            label_port $port metal3 0 [expr {$y - 0.165}] 0.6 [expr {$y + 0.165}] $index
        } else {
            # outputs leave on metal2 at the bottom edge
            lassign [lindex [dict get $nets $net] 0] x y
            via1 $x $y v
            vwire metal2 $x 0 $y 0.14
            label_port $port metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.5 $index
        }
        incr index
    }
    dict for {net y} $lane_of {
        foreach pin [dict get $nets $net] {
            lassign $pin px py
            via1 $px $py v
            vwire metal2 $px $py $y 0.14
            via2 $px $y
        }
    }

    puts "$cellname: [format %.2f $width] x $height um"
    finish $cellname $width $height
}

# stop with an error status rather than wait at the prompt
foreach cellname {cell_inv cell_nand2 cell_nor2 cell_dff} {
    if {[catch {logic_cell $cellname} message]} {
        puts stderr "$cellname: $message"
        exit 1
    }
}
if {[catch {decoder therm3} message]} {
    puts stderr "therm3: $message"
    exit 1
}
quit -noprompt
