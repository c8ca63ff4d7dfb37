drc off
units internal
snap internal

source [file join [file dirname [info script]] common.tcl]

set cellname tia
set path netlist/tia.spice
set ports [read_ports $path $cellname]

# a port's labelled rectangle in a block, in um, from the block written out as text
proc portbox {block name} {
    global labels
    if {![info exists labels($block)]} {
        load $block
        set file build/magic/$block.mag
        save $file
        set stream [open $file]
        set labels($block) [split [read $stream] "\n"]
        close $stream
    }
    foreach line $labels($block) {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] in {rlabel flabel} && [lindex $fields end] eq $name} {
            set start [expr {[lindex $fields 0] eq "flabel" || [lindex $fields 2] in {s n e w c ne nw se sw} ? 3 : 2}]
            return [lmap value [lrange $fields $start [expr {$start + 3}]] {expr {$value / 200.0}}]
        }
    }
    error "$block has no label $name"
}

proc via3area {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# the blocks are written out as text to read their labels, and are then found there
file mkdir build/magic
addpath build/magic

if {[catch {
    gds read build/gds/tia_fb.gds
    gds read build/gds/ota.gds
    load tia_fb
    set fbsize [lmap value [property FIXED_BBOX] {expr {$value / 200.0}}]
    load ota
    set otasize [lmap value [property FIXED_BBOX] {expr {$value / 200.0}}]
    lassign $fbsize - - fbw fbh
    lassign $otasize - - otaw otah

    # the feedback network on the DAC's edge, the OTA over it across a channel
    set nets {INP INN OUTP OUTN CMS}
    set pitch 3.0
    set channel [expr {[llength $nets] * $pitch + 2.0}]
    set width [expr {max($fbw, $otaw)}]
    set fbx [expr {0.01 * round(100.0 * ($width - $fbw) / 2.0)}]
    set otax [expr {0.01 * round(100.0 * ($width - $otaw) / 2.0)}]
    set otay [expr {$fbh + $channel}]
    set height [expr {$otay + $otah}]

    # ends of each net: the feedback network's at its top edge (its inputs run through to it
    # in line with their labels), the OTA's at its bottom edge
    set ends [dict create]
    foreach net $nets {
        lassign [portbox tia_fb $net] x1 - x2
        lassign [portbox ota $net] x3 - x4
        dict set ends $net [list [expr {$x1 + $fbx}] [expr {$x2 + $fbx}] [expr {$x3 + $otax}] [expr {$x4 + $otax}]]
    }
    set tops [dict create]
    foreach net {VDD VSS VOCM OUTP OUTN} {
        lassign [portbox ota $net] x1 y1 x2 y2
        dict set tops $net [list [expr {$x1 + $otax}] [expr {$y1 + $otay}] [expr {$x2 + $otax}] [expr {$y2 + $otay}]]
    }
    foreach net {OUTP OUTN} {
        lassign [dict get $tops $net] x1 - x2
        dict set tops $net [list $x1 [expr {$height - 1.0}] $x2 $height]
    }
    foreach net {INP INN} {
        lassign [portbox tia_fb $net] x1 y1 x2 y2
        dict set tops $net [list [expr {$x1 + $fbx}] $y1 [expr {$x2 + $fbx}] $y2]
    }

    cellname create $cellname
    load $cellname
    box values 0 0 0 0
    getcell tia_fb 0 child 0 0 parent [unit $fbx] 0
    identify xfb
    select clear
    box values 0 0 0 0
    getcell ota 0 child 0 0 parent [unit $otax] [unit $otay]
    identify xota
    select clear

    # channel: each net up on met4 from below, across on met3, up on met4 into the OTA; a net
    # whose upper leg stands over another's lower leg takes the higher track
    set order {}
    foreach net $nets {
        set position 0
        foreach other $order {
            lassign [dict get $ends $other] - - u1 u2
            lassign [dict get $ends $net] l1 l2
            if {$l1 < $u2 + 1.0 && $l2 > $u1 - 1.0} {break}
            incr position
        }
        set order [linsert $order $position $net]
    }
    foreach a $order {
        foreach b $order {
            if {[lsearch $order $a] >= [lsearch $order $b]} {continue}
            lassign [dict get $ends $a] - - u1 u2
            lassign [dict get $ends $b] l1 l2
            if {$l1 < $u2 + 1.0 && $l2 > $u1 - 1.0} {error "the legs of $a and $b cross in the channel"}
        }
    }
    set track 0
    foreach net $order {
        lassign [dict get $ends $net] l1 l2 u1 u2
        set y1 [expr {$fbh + 1.0 + $track * $pitch}]
        set y2 [expr {$y1 + 2.0}]
        rect metal4 $l1 $fbh $l2 $y2
        rect metal4 $u1 $y1 $u2 $otay
        rect metal3 [expr {min($l1, $u1)}] $y1 [expr {max($l2, $u2)}] $y2
        via3area $l1 $y1 $l2 $y2
        via3area $u1 $y1 $u2 $y2
        incr track
    }

    set shapes [dict create]
    foreach port $ports {
        set layer [expr {$port in {VDD VSS} ? "metal1" : "metal4"}]
        dict set shapes [string tolower $port] [list $layer {*}[dict get $tops $port]]
    }
    label_ports $ports $shapes

    puts "$cellname: [format %.2f $width] x [format %.2f $height] um"
    finish $cellname $width $height
} message]} {
    puts stderr "$cellname: $message"
    exit 1
}
quit -noprompt
