# ----------------------------------------------------------------------------
# nyash_trimdac.tcl : resistor string, switch tree and filter of the trim DAC
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Segment: two res_high_po bodies in parallel. Tree levels: fingers and
# finger width in um, all at L 0.15.
set segment    {w 5.73 l 1.3}
set levels     {1 {1 8} 2 {2 6} 3 {2 8} 4 {3 8} 5 {4 8} 6 {6 8}}
set inverter_p {w 2    l 0.35}
set inverter_n {w 1    l 0.15}
set filter     {w 22   l 22}

# ---------------------------------------------------------------- floorplan
# Each segment is turned so that its current runs along the row. A segment
# then takes its body length plus two heads (5.46 um) along the row, and its
# two bodies sit one above the other, where they would take twice the body
# width (12 um) side by side.
set pitch        6.0
set taps         64
set bus_pitch    0.8
set channel      3.8
set x_pmos      -9.7
set x_nmos      -6.5
set level6_half  3.0

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

# ============================================================================
load nyash_trimdac
drc off
snap internal

# Device geometry read from the kit generator, relative to the placed centre.
# A single finger with its gate pad only below sits 0.185 um high in its ring.
proc ring_y {fingers width} { return [expr {$fingers == 1 ? $width / 2.0 + 0.63 : $width / 2.0 + 0.785}] }
proc ring_x {fingers} { return [expr {$fingers == 1 ? 0.875 : $fingers * 0.24 + 0.655}] }
proc pad_y {fingers width} { return [expr {$fingers == 1 ? $width / 2.0 + 0.12 : $width / 2.0 + 0.275}] }
proc strip_top {fingers width} { return [expr {$fingers == 1 ? $width / 2.0 + 0.155 : $width / 2.0}] }
proc strip_bottom {fingers width} { return [expr {$fingers == 1 ? -$width / 2.0 + 0.215 : -$width / 2.0}] }

# ---------------------------------------------------------------- rows
# Row 1 is centred on y = 0 and the string sits above it. Above each tree
# row run its two bit lines (trimN_b, then TRIMN) and the strap that joins
# the pair of devices above.
set y(1) 0.0
foreach {level size} $levels {
    lassign $size fingers width
    set nf($level)   $fingers
    set wf($level)   $width
    set ring($level) [ring_y $fingers $width]
    if {$level > 1} {
        set y($level) [expr {$y([expr {$level - 1}]) - $ring([expr {$level - 1}]) - $channel - $ring($level)}]
    }
    set y_bus_b($level) [expr {$y($level) + $ring($level) + 1.0}]
    set y_bus($level)   [expr {$y_bus_b($level) + $bus_pitch}]
    set y_strap($level) [expr {$y_bus($level) + 1.0}]
}
set y_tie    $y_strap(1)
set y_string [expr {$y_tie + 0.8 + 5.95}]
set y_drop   [expr {$y_string - 5.6}]
set x_vdd    [expr {$x_pmos - 2.0}]
set x_vss    [expr {$x_vdd - 1.0}]
set x_edge   [expr {$x_vss - 1.0}]

# ---------------------------------------------------------------- resistor string
# Segments -1 and 64 are dummies. Junction j lies at x = j * pitch, so tap j
# is junction j, TRIM_LO junction 0 and TRIM_HI junction 64. Every junction
# gets the same metal1 bridge, cut and metal2 drop.
set string_w [dict get $segment w]
set string_l [dict get $segment l]
for {set index -1} {$index <= $taps} {incr index} {
    set name [expr {$index < 0 ? "RDL" : $index == $taps ? "RDR" : "R$index"}]
    place $name res_high_po_5p73 [expr {($index + 0.5) * $pitch}] $y_string clockwise \
        w $string_w l $string_l m 1 nx 2 guard 0
}
for {set junction -1} {$junction <= $taps + 1} {incr junction} {
    set x [expr {$junction * $pitch}]
    rect metal1 [expr {$x - 0.45}] [expr {$y_string - 5.95}] [expr {$x + 0.45}] [expr {$y_string + 5.95}]
    via via1 $x $y_drop
    vwire metal2 $x $y_drop $y_tie 0.32
}

# The dummies keep both ends on the string end beside them, so LVS drops them
hwire metal2 $y_tie [expr {-$pitch}] 0 0.32
hwire metal2 $y_tie [expr {$taps * $pitch}] [expr {($taps + 1) * $pitch}] 0.32
label_net TRIM_LO metal2 [expr {-$pitch / 2.0}] $y_tie
label_net TRIM_HI metal2 [expr {($taps + 0.5) * $pitch}] $y_tie

# ---------------------------------------------------------------- switch tree
# Level 1 sits under the junctions, drain strip on the tap. Each device of a
# higher level sits midway between the pair it selects from, except level 6,
# whose two devices meet at the middle to keep VTRIM short.
set x_middle [expr {($taps - 1) * $pitch / 2.0 + 0.44}]

proc tree_device {level index x_centre riser_side} {
    global nf wf y ring y_bus y_bus_b y_strap down_x right_end
    set fingers $nf($level)
    set width   $wf($level)
    set yc      $y($level)
    set name    M${level}_$index
    if {$fingers == 1} {
        place $name nfet_01v8_lvt $x_centre $yc "" w $width l 0.15 nf 1 guard 1 topc 0 botc 1
    } else {
        place $name nfet_01v8_lvt $x_centre $yc "" w $width l 0.15 nf $fingers guard 1
    }

    # drain from the level above, source towards VTRIM
    set y_up   [expr {$yc + [strip_top $fingers $width] - 0.5}]
    set y_down [expr {$yc + [strip_bottom $fingers $width] + 0.5}]
    if {$fingers == 1} {
        set x_up   [expr {$x_centre - 0.22}]
        set x_down [expr {$x_centre + 0.22}]
        via via1 $x_up $y_up
        via via1 $x_down $y_down
    } else {
        set x_up   $x_centre
        set x_down $x_centre
        strap $x_centre 1 $y_up   $fingers 0.15 [strips $fingers 1]
        strap $x_centre 1 $y_down $fingers 0.15 [strips $fingers 0]
    }
    vwire metal2 $x_up $y_up $y_strap($level) 0.32
    set down_x($level,$index) $x_down
    set y_next [expr {$level < 6 ? $y_strap([expr {$level + 1}]) : $yc - $ring($level) - 1.2}]
    vwire metal2 $x_down $y_down $y_next 0.32

    # gate bars to a riser beside the device, up to its bit line
    set pad [pad_y $fingers $width]
    set x_gate [expr {$x_centre + $riser_side * ([ring_x $fingers] + 0.45)}]
    gate_bar $x_centre 1 [expr {$yc - $pad}] $fingers 0.15 bottom $x_gate $x_centre
    via via1 $x_gate [expr {$yc - $pad}]
    if {$fingers > 1} {
        gate_bar $x_centre 1 [expr {$yc + $pad}] $fingers 0.15 top $x_gate $x_centre
        via via1 $x_gate [expr {$yc + $pad}]
    }
    set y_line [expr {$index % 2 ? $y_bus($level) : $y_bus_b($level)}]
    vwire metal2 $x_gate [expr {$yc - $pad}] $y_line 0.32
    via via2 $x_gate $y_line

    # bottom ring on the VSS rail
    set half [expr {$fingers / 2.0 * 0.48 + 0.57}]
    ring_tie [expr {$x_centre - $half}] [expr {$x_centre + $half}] [expr {$yc - $ring($level)}]
    set right_end($level) [expr {max($right_end($level), $x_gate, $x_centre + $half)}]
}

foreach level {1 2 3 4 5 6} { set right_end($level) 0.0 }
for {set index 0} {$index < $taps} {incr index} {
    tree_device 1 $index [expr {$index * $pitch + 0.22}] -1
}
for {set level 2} {$level <= 6} {incr level} {
    set above [expr {$level - 1}]
    set count [expr {$taps >> $above}]
    for {set index 0} {$index < $count} {incr index} {
        set x_a $down_x($above,[expr {2 * $index}])
        set x_b $down_x($above,[expr {2 * $index + 1}])
        if {$level == 6} {
            set side [expr {2 * $index - 1}]
            set x [expr {$x_middle + $side * $level6_half}]
        } else {
            set side -1
            set x [expr {($x_a + $x_b) / 2.0}]
        }
        tree_device $level $index $x $side
        hwire metal2 $y_strap($level) {*}[span [list $x_a $x_b $x]] 0.32
    }
}

# ---------------------------------------------------------------- bit inverters
# One inverter per bit at the left end of its row: PMOS beside the VDD
# trunk, NMOS towards the tree. The PMOS ring carries VDD to its well.
set x_out [expr {($x_pmos + $x_nmos) / 2.0}]
set x_in  [expr {$x_nmos + 1.2}]
foreach level {1 2 3 4 5 6} {
    set bit [expr {$level - 1}]
    set yc $y($level)
    place MP$bit pfet_01v8 $x_pmos $yc "" {*}$inverter_p nf 1 guard 1 topc 1 botc 0
    place MN$bit nfet_01v8 $x_nmos $yc "" {*}$inverter_n nf 1 guard 1 topc 1 botc 0

    # input from TRIMN
    hwire metal1 [expr {$yc + 1.14}] $x_pmos $x_in 0.23
    hwire metal1 [expr {$yc + 0.62}] $x_nmos $x_in 0.23
    vwire metal1 $x_in [expr {$yc + 0.62}] [expr {$yc + 1.14}] 0.23
    via via1 $x_in [expr {$yc + 1.14}]
    vwire metal2 $x_in [expr {$yc + 1.14}] $y_bus($level) 0.32
    via via2 $x_in $y_bus($level)

    # output to trimN_b
    via via1 [expr {$x_pmos + 0.32}] [expr {$yc + 0.05}]
    via via1 [expr {$x_nmos - 0.22}] [expr {$yc + 0.05}]
    hwire metal2 [expr {$yc + 0.05}] [expr {$x_pmos + 0.32}] [expr {$x_nmos - 0.22}] 0.32
    vwire metal2 $x_out [expr {$yc + 0.05}] $y_bus_b($level) 0.32
    via via2 $x_out $y_bus_b($level)

    # supplies
    set y_pring [expr {$yc - 1.655}]
    via via1 [expr {$x_pmos - 0.32}] [expr {$yc - 0.45}]
    vwire metal2 [expr {$x_pmos - 0.32}] [expr {$yc - 0.45}] $y_pring 0.32
    via via1 [expr {$x_pmos - 0.32}] $y_pring
    ring_tie [expr {$x_pmos - 0.89}] [expr {$x_pmos + 0.89}] $y_pring
    hwire metal1 $y_pring $x_vdd [expr {$x_pmos + 0.775}] 0.23
    via via1 $x_vdd $y_pring
    set y_rail [expr {$yc - $ring($level)}]
    via via1 [expr {$x_nmos + 0.22}] [expr {$yc - 0.45}]
    vwire metal2 [expr {$x_nmos + 0.22}] [expr {$yc - 0.45}] $y_rail 0.32
    via via1 [expr {$x_nmos + 0.22}] $y_rail

    # bit lines and VSS rail along the row
    hwire metal3 $y_bus($level)   $x_edge $right_end($level) 0.4
    hwire metal3 $y_bus_b($level) $x_out  $right_end($level) 0.4
    hwire metal1 $y_rail $x_vss $right_end($level) 0.23
    via via1 $x_vss $y_rail
    label_net TRIM$bit metal3 [expr {$x_edge + 0.2}] $y_bus($level)
}

# Supply trunks
vwire metal2 $x_vdd [expr {$y(6) - 1.655}] [expr {$y(1) - 1.655}] 0.4
vwire metal2 $x_vss [expr {$y(6) - $ring(6)}] [expr {$y(1) - $ring(1)}] 0.4
label_net VDD metal2 $x_vdd [expr {$y(1) - 1.655}]
label_net VSS metal2 $x_vss [expr {$y(1) - $ring(1)}]

# ---------------------------------------------------------------- filter
# Below the middle of the tree, at the bottom edge. The top plate is VTRIM on
# metal4, the bottom plate VSS on metal3 under it.
lassign [dict values $filter] filter_w filter_l
set y_vtrim [expr {$y(6) - $ring(6) - 1.2}]
set y_cap   [expr {$y(6) - $ring(6) - 4.0 - $filter_l / 2.0 - 0.2}]
set x_cap   [expr {$x_middle + 0.73}]
place C1 cap_mim_m3_1 $x_cap $y_cap "" w $filter_w l $filter_l

hwire metal2 $y_vtrim [expr {$x_middle - $level6_half}] [expr {$x_middle + $level6_half}] 0.32
stack $x_middle $y_vtrim {via2 via3}
vwire metal4 $x_middle $y_vtrim [expr {$y_cap + 10.0}] 1.0
label_net VTRIM metal4 $x_middle [expr {$y_cap - 10.0}]

# Bottom plate tab up to the row 6 rail
set x_plate [expr {$x_cap - 10.4}]
rect metal3 [expr {$x_cap - 11.93}] [expr {$y_cap + 11.0}] [expr {$x_cap - 8.9}] [expr {$y_cap + 13.0}]
via via2 $x_plate [expr {$y_cap + 12.5}]
vwire metal2 $x_plate [expr {$y_cap + 12.5}] [expr {$y(6) - $ring(6)}] 0.32
via via1 $x_plate [expr {$y(6) - $ring(6)}]

gds write build/nyash_trimdac.gds
quit -noprompt
