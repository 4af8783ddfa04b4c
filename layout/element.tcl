# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/element.tcl
# coordinates are in um

# column order
set order {A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7}

set pitch 2.1
set left 1.0
set columns [llength $order]
set right [expr {$left + $columns * $pitch}]
set width [expr {$right + 1.0}]

# group ports: out1 out2 in1 in2 on the cell's nodes
set ports(A) {x0 x1 x3 x2}
set ports(B) {x2 x3 x1 x0}

# vertical metal 2 line of each group port, and of the wordline
# the inputs are swapped so that no two neighbouring lines carry nodes that hold one value
set line(out1) 0.21
set line(out2) 0.63
set line(in2) 1.05
set line(in1) 1.47
set line(wl) 1.89

# diffusion strip and gate contacts, from the column's left edge
set strip 0.62
set contact 0.83
set gate_contact 0.285

# heights
set wordline_base 0.40
set wordline_step 0.90
set ptap_y 7.40

# contact and gate bands alternate every 0.5 um, so each band holds one metal 1 piece
# mp1 sits at the top of the column and mn2 next to its foot, because the off pmos of one
# node and the off nmos of the other (mp1 and mn2 with x0 low) upset the cell when both are struck
set nband {blb 8.20 ma2 8.70 out2 9.20 mn2 9.70 vss 10.20 mn1 10.70 out1 11.20 ma1 11.70 bl 12.20}
set pband {out2 13.15 mp2 13.65 vdda 14.15 mp1 14.65 out1 15.15}
set ntap_y 16.10
set nwell_bottom 12.75
set nwell_top 16.60
set track_base 0.5
set track_step 0.64

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# contacts are painted last, because painting a routing layer over a contact cuts it
set cuts {}
proc cut {layer x y half} {
    lappend ::cuts [list $layer $x $y $half]
}

proc licon {layer x y} {
    cut $layer $x $y 0.085
    rect locali [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
}

proc mcon {x y} {
    cut viali $x $y 0.085
}

proc via1 {x y} {
    cut via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    cut via2 $x $y 0.14
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.165
}

# metal 1 from a contact at xa to a metal 2 line at xb, both at height y
proc bridge {xa xb y} {
    set low [expr {min($xa - 0.145, $xb - 0.16)}]
    set high [expr {max($xa + 0.145, $xb + 0.16)}]
    rect metal1 $low [expr {$y - 0.13}] $high [expr {$y + 0.13}]
    mcon $xa $y
    via1 $xb $y
}

proc gate {x y length width} {
    set start [expr {$x + $::strip}]
    rect poly [expr {$x + 0.12}] [expr {$y - $length / 2}] [expr {$start + $width + 0.13}] [expr {$y + $length / 2}]
    rect poly [expr {$x + 0.12}] [expr {$y - 0.135}] [expr {$x + 0.45}] [expr {$y + 0.135}]
    licon pcontact [expr {$x + $::gate_contact}] $y
}

drc off
load element

# one group column at x
proc group {x} {
    array set n $::nband
    array set p $::pband
    set s [expr {$x + $::strip}]

    # nmos strip: access, storage, storage, access
    rect ndiffusion $s [expr {$n(blb) - 0.185}] [expr {$s + 0.42}] [expr {$n(bl) + 0.185}]
    rect ndiffusion $s $n(out2) [expr {$s + 0.64}] $n(out1)
    gate $x $n(ma2) 0.15 0.42
    gate $x $n(mn2) 0.15 0.64
    gate $x $n(mn1) 0.15 0.64
    gate $x $n(ma1) 0.15 0.42
    foreach band {blb out2 vss out1 bl} {
        licon ndcontact [expr {$x + $::contact}] $n($band)
    }

    # pmos strip in the shared well
    rect pdiffusion $s [expr {$p(out2) - 0.185}] [expr {$s + 0.42}] [expr {$p(out1) + 0.185}]
    gate $x $p(mp2) 0.18 0.42
    gate $x $p(mp1) 0.18 0.42
    foreach band {out2 vdda out1} {
        licon pdcontact [expr {$x + $::contact}] $p($band)
    }

    # rails reach the supply and bitline contacts
    foreach y [list $n(blb) $n(vss) $n(bl) $p(vdda)] {
        mcon [expr {$x + $::contact}] $y
    }

    # local nodes to the metal 2 lines
    set c [expr {$x + $::contact}]
    set g [expr {$x + $::gate_contact}]
    bridge $c [expr {$x + $::line(out1)}] $n(out1)
    bridge $c [expr {$x + $::line(out1)}] $p(out1)
    bridge $g [expr {$x + $::line(out1)}] $p(mp2)
    bridge $c [expr {$x + $::line(out2)}] $n(out2)
    bridge $c [expr {$x + $::line(out2)}] $p(out2)
    bridge $g [expr {$x + $::line(out2)}] $n(mn1)
    bridge $g [expr {$x + $::line(in1)}] $p(mp1)
    bridge $g [expr {$x + $::line(in2)}] $n(mn2)
    bridge $g [expr {$x + $::line(wl)}] $n(ma1)
    bridge $g [expr {$x + $::line(wl)}] $n(ma2)
}

# vertical metal 2 between heights
# pads closer than a spacing are joined at full pad width, to leave no notch
proc riser {x ys} {
    set ys [lsort -real $ys]
    rect metal2 [expr {$x - 0.07}] [lindex $ys 0] [expr {$x + 0.07}] [lindex $ys end]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$high - $low < 0.7} {
            rect metal2 [expr {$x - 0.14}] $low [expr {$x + 0.14}] $high
        }
    }
}

array set n $nband
array set p $pband

# group columns
set index 0
foreach name $order {
    set x [expr {$left + $index * $pitch}]
    group $x
    set kind [string index $name 0]
    set cell [string range $name 1 end]
    foreach port {out1 out2 in1 in2} node $ports($kind) {
        set where($cell,$node,$port) $x
    }
    set column($name) $x
    incr index
}

# wells and taps
rect nwell 0 $nwell_bottom $width $nwell_top
rect psubstratepdiff 0.25 [expr {$ptap_y - 0.2}] [expr {$width - 0.25}] [expr {$ptap_y + 0.2}]
rect nsubstratendiff 0.25 [expr {$ntap_y - 0.2}] [expr {$width - 0.25}] [expr {$ntap_y + 0.2}]
for {set x 0.6} {$x < $width - 0.5} {set x [expr {$x + 1.05}]} {
    cut psubstratepcontact $x $ptap_y 0.085
    rect locali [expr {$x - 0.175}] [expr {$ptap_y - 0.085}] [expr {$x + 0.175}] [expr {$ptap_y + 0.085}]
    mcon $x $ptap_y
    cut nsubstratencontact $x $ntap_y 0.085
    rect locali [expr {$x - 0.175}] [expr {$ntap_y - 0.085}] [expr {$x + 0.175}] [expr {$ntap_y + 0.085}]
    mcon $x $ntap_y
}

# supply rails, joined by straps at the ends
foreach y [list $ptap_y $n(vss) $p(vdda) $ntap_y] {
    rect metal1 0.25 [expr {$y - 0.115}] [expr {$width - 0.25}] [expr {$y + 0.115}]
}
rect metal1 0.25 [expr {$ptap_y - 0.115}] 0.65 [expr {$n(vss) + 0.115}]
rect metal1 [expr {$width - 0.65}] [expr {$ptap_y - 0.115}] [expr {$width - 0.25}] [expr {$n(vss) + 0.115}]
rect metal1 [expr {$width - 0.65}] [expr {$p(vdda) - 0.115}] [expr {$width - 0.25}] [expr {$ntap_y + 0.115}]

# bitlines across every column
foreach y [list $n(bl) $n(blb)] {
    rect metal1 $left [expr {$y - 0.115}] [expr {$right - 0.1}] [expr {$y + 0.115}]
}

# wordlines below the groups, each reaching the access gates of its two groups
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$wordline_base + $k * $wordline_step}]
    rect metal1 0.25 [expr {$y - 0.13}] [expr {$width - 0.25}] [expr {$y + 0.13}]
    foreach name [list A$k B$k] {
        set x [expr {$column($name) + $line(wl)}]
        via1 $x $y
        riser $x [list $y $n(ma1)]
    }
    set wordline($k) $y
}

# crossing wires: one metal 3 track for each node, with metal 2 risers in both groups
# a cell's tracks lie side by side as x0 x1 x2 x3, so no two neighbours of one cell hold one value
set drops(out1) [list $n(out1) $p(out1) $p(mp2)]
set drops(out2) [list $n(out2) $p(out2) $n(mn1)]
set drops(in1) [list $p(mp1)]
set drops(in2) [list $n(mn2)]
set track 0
for {set k 0} {$k < 8} {incr k} {
    foreach node {x0 x1 x2 x3} {
        set y [expr {$track_base + $track * $track_step}]
        set ends {}
        foreach port {out1 out2 in1 in2} {
            if {[info exists where($k,$node,$port)]} {
                set x [expr {$where($k,$node,$port) + $line($port)}]
                via2 $x $y
                riser $x [concat $drops($port) $y]
                lappend ends $x
            }
        }
        set ends [lsort -real $ends]
        rect metal3 [expr {[lindex $ends 0] - 0.165}] [expr {$y - 0.15}] [expr {[lindex $ends end] + 0.165}] [expr {$y + 0.15}]
        set wire($k,$node) [list [expr {([lindex $ends 0] + [lindex $ends end]) / 2}] $y]
        incr track
    }
}

# contacts
foreach item $cuts {
    lassign $item layer x y half
    square $layer $x $y $half
}

# labels on metal
proc tag {text layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}
tag bl metal1 [expr {$left + 0.3}] $n(bl)
tag blb metal1 [expr {$left + 0.3}] $n(blb)
tag vss metal1 0.45 $n(vss)
tag vdda metal1 [expr {$width - 0.45}] $p(vdda)
for {set k 0} {$k < 8} {incr k} {
    tag wl$k metal1 0.45 $wordline($k)
    foreach node {x0 x1 x2 x3} {
        tag xc${k}_$node metal3 {*}$wire($k,$node)
    }
}

# outputs
file mkdir build/layout
cd build/layout
save element
gds write element.gds
quit -noprompt
