# ----------------------------------------------------------------------------
# common.tcl : drawing procedures shared by the layout scripts
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- shapes
# Magic's internal grid is 5 nm
proc grid {value} { return [expr {round($value * 200.0)}] }
proc um {value} { return [format %.3fum [expr {[grid $value] / 200.0}]] }
proc span {values} { return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Wire between two points on one axis, or a square pad at one point
proc wire {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}
proc hwire {layer y x1 x2 {width 0.4}} { wire $layer $x1 $y $x2 $y $width }
proc vwire {layer x y1 y2 {width 0.4}} { wire $layer $x $y1 $x $y2 $width }

# One cut between neighbouring metals, with pads that meet every enclosure
array set cut {
    mcon {locali 0.17 metal1 0.29 mcon 0.17}
    via1 {metal1 0.32 metal2 0.32 via1 0.26}
    via2 {metal2 0.37 metal3 0.37 via2 0.28}
    via3 {metal3 0.38 metal4 0.38 via3 0.32}
}
proc via {type x y} {
    foreach {layer size} $::cut($type) { wire $layer $x $y $x $y $size }
}

# Cuts stacked at one point. A lone metal3 pad between via2 and via3 is
# widened to meet the minimum area.
proc stack {x y types} {
    foreach type $types { via $type $x $y }
    if {"via3" in $types} { wire metal3 $x $y $x $y 0.5 }
}

proc label_net {name layer x y} {
    wire $layer $x $y $x $y 0.1
    label $name c $layer
}

# Kit generator placed with its centre at (x, y); flip is "", sideways or upsidedown
proc place {name device x y flip args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$flip ne ""} { $flip }
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    set half_x [expr {($x2 - $x1) * $scale / 2.0}]
    set half_y [expr {($y2 - $y1) * $scale / 2.0}]
    move to [um [expr {$x - $half_x}]] [um [expr {$y - $half_y}]]
    select clear
}

# ---------------------------------------------------------------- device geometry
# Finger count, length and finger width of a size list
proc fingers {sizes} {
    dict with sizes {}
    return [list $nf $l [expr {$w / double($nf)}]]
}

# Strips and gate pads of a generator MOS, in its own coordinates
proc finger_pitch {length} { return [expr {$length < 0.26 ? 0.48 : $length + 0.29}] }
proc strip_x {fingers length index} { return [expr {($index - $fingers / 2.0) * [finger_pitch $length]}] }
proc gate_x {fingers length index} { return [expr {($index + 0.5 - $fingers / 2.0) * [finger_pitch $length]}] }

proc strips {fingers parity} {
    set indices {}
    for {set index $parity} {$index <= $fingers} {incr index 2} { lappend indices $index }
    return $indices
}

# Metal2 bar across the strips of one net, with a cut on each
proc strap {x0 mirror y fingers length indices} {
    set xs {}
    foreach index $indices {
        lappend xs [expr {$x0 + $mirror * [strip_x $fingers $length $index]}]
        via via1 [lindex $xs end] $y
    }
    hwire metal2 $y {*}[span $xs] 0.32
}

# Gate pads of a short device alternate between bottom (even gates) and top
proc gate_bar {x0 mirror y fingers length side x_from x_to} {
    set xs [list $x_from $x_to]
    for {set index [expr {$side eq "top"}]} {$index < $fingers} {incr index 2} {
        lappend xs [expr {$x0 + $mirror * [gate_x $fingers $length $index]}]
    }
    hwire metal1 $y {*}[span $xs] 0.23
}

# Gate pads of a long device sit on one side, under one bar
proc long_gate_bar {x y fingers length} {
    set half [expr {[gate_x $fingers $length [expr {$fingers - 1}]] + ($length - 0.04) / 2.0}]
    hwire metal1 $y [expr {$x - $half}] [expr {$x + $half}] 0.23
}

# Contacts and a metal1 rail along one side of a guard ring
proc ring_tie {x1 x2 y} {
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    hwire metal1 $y [expr {$x1 + 0.115}] [expr {$x2 - 0.115}] 0.23
}
