proc unit {x} {
    return [expr {int(round($x * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc read_sizes {path} {
    set sizes [dict create]
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {![regexp {^x} [lindex $fields 0]]} {
            continue
        }
        set model [lsearch -inline -glob $fields sky130_fd_pr__*]
        set values [dict create model $model]
        set nets {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(w|l)=([0-9.]+)$} $field -> key value]} {
                dict set values $key $value
            } elseif {![string match *=* $field] && $field ne $model} {
                lappend nets $field
            }
        }
        dict set values nets $nets
        dict set sizes [lindex $fields 0] $values
    }
    close $file
    return $sizes
}

# a kit device cell, made once for each set of parameters
proc kit_cell {model params} {
    global kit_cells
    if {![info exists kit_cells]} {
        set kit_cells [dict create]
    }
    set key [list $model $params]
    if {![dict exists $kit_cells $key]} {
        dict set kit_cells $key [magic::gencell_makecell sky130::$model {*}$params]
    }
    return [dict get $kit_cells $key]
}

# contacts and vias

# ports of a .subckt, in their own case
proc read_ports {path cellname} {
    set file [open $path]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cellname} {
            return [lrange $fields 2 end]
        }
    }
    error "$path has no subcircuit $cellname"
}

proc mcon {x y {dir h}} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

proc via1 {x y {dir h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack2 {x y} {
    via1 $x $y
    via2 $x $y
}

proc hwire {layer x1 x2 y {half 0.13}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.13}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc strip {x y1 y2} {
    vwire metal1 $x $y1 $y2 0.115
}

proc tap {type contact x1 y1 x2 y2 {metal 1}} {
    rect $type [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    rect $contact $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon $x1 $y1 $x2 $y2
        rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    }
}

# fixed box, Magic's full DRC count and the GDS
proc finish {cellname width height} {
    property FIXED_BBOX "0 0 [unit $width] [unit $height]"
    box values 0 0 [unit $width] [unit $height]
    select clear
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "  $why: [llength $boxes]"
    }
    puts "drc $cellname: $count"
    file mkdir build/gds
    gds write build/gds/$cellname.gds
}

# each port labelled on its shape and numbered in the order of the schematic; tops maps the
# lower-case port name to {layer x1 y1 x2 y2}
proc label_ports {ports tops} {
    set index 1
    foreach port $ports {
        lassign [dict get $tops [string tolower $port]] layer x1 y1 x2 y2
        box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
        label $port c $layer
        port make $index
        incr index
    }
}
