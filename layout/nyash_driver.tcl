# ----------------------------------------------------------------------------
# nyash_driver.tcl : layout of the non-overlap switch driver
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Total width and length in um, as in the schematic
array set sizes {
    MPIN    {w 1    l 0.35 nf 1}
    MNIN    {w 1    l 0.15 nf 1}
    MP1     {w 8    l 0.15 nf 2}
    MP1P    {w 1    l 0.15 nf 1}
    MN1     {w 4    l 0.15 nf 1}
    MN1P    {w 4    l 0.15 nf 1}
    MP2     {w 12   l 0.35 nf 2}
    MN2     {w 6    l 0.15 nf 1}
    MP3     {w 32   l 0.15 nf 4}
    MN3     {w 16   l 0.15 nf 4}
    MPTRK1  {w 16   l 0.35 nf 4}
    MPTRK2  {w 8    l 0.15 nf 2}
    MNTRK   {w 40   l 0.15 nf 8}
    MNTRKK  {w 1    l 0.15 nf 1}
    MPTRKB  {w 16   l 0.15 nf 4}
    MPTRKBK {w 1    l 0.15 nf 1}
    MNTRKB1 {w 4    l 0.15 nf 1}
    MNTRKB2 {w 4    l 0.15 nf 1}
    MPHOLDP {w 4    l 0.35 nf 1}
    MPHOLD1 {w 2    l 0.15 nf 1}
    MPHOLD2 {w 2    l 0.15 nf 1}
    MNHOLD1 {w 1    l 0.15 nf 1}
    MNHOLD2 {w 1    l 0.15 nf 1}
    MNHOLDP {w 1    l 0.15 nf 1}
    MPDH4   {w 2    l 0.35 nf 1}
    MNDH4   {w 1    l 0.15 nf 1}
}
set delay_unit {w 0.42 l 1 nf 1}
foreach stage {1 2 3 4} {
    foreach name [list MPDT$stage MNDT$stage] { set sizes($name) $delay_unit }
}
foreach stage {1 2 3} {
    foreach name [list MPDH$stage MNDH$stage] { set sizes($name) $delay_unit }
}

# ---------------------------------------------------------------- connections
# gate, even strips, odd strips (strip 0 and strip 1 for one finger) and
# the side of the gate riser
array set nets {
    MP1     {CLK         VDD      clk_b    -1}
    MP1P    {PDB         VDD      clk_b    -1}
    MN1     {CLK         nand_mid clk_b    -1}
    MN1P    {PDB         VSS      nand_mid -1}
    MP2     {clk_b       VDD      clk_buf  -1}
    MN2     {clk_b       VSS      clk_buf   1}
    MP3     {clk_buf     VDD      trk_off  -1}
    MN3     {clk_buf     VSS      trk_off  -1}
    MPTRK1  {clk_b       VDD      trk_mid  -1}
    MPTRK2  {hold_late   trk_mid  TRK       1}
    MNTRK   {trk_off     VSS      TRK      -1}
    MNTRKK  {hold_late   VSS      TRK      -1}
    MPTRKB  {clk_buf     VDD      TRK_B     1}
    MPTRKBK {hold_late_b VDD      TRK_B     1}
    MNTRKB1 {hold_late_b trkb_mid TRK_B    -1}
    MNTRKB2 {clk_buf     VSS      trkb_mid  1}
    MPHOLDP {PD          VDD      hold_top  1}
    MPHOLD1 {clk_buf     hold_top hold_mid  1}
    MPHOLD2 {trk_late    hold_mid HOLD      1}
    MNHOLD1 {clk_buf     VSS      HOLD      1}
    MNHOLD2 {trk_late    VSS      HOLD      1}
    MNHOLDP {PD          VSS      HOLD      1}
}

# ---------------------------------------------------------------- floorplan
# NMOS row below, PMOS row above and a channel of metal3 tracks between
# them, with the rails along the outer edges. The output stages meet at
# x = 0, where TRK and TRK_B rise on metal4 to the top edge, which faces the
# core.
set device_gap   1.0
set column_gap   0.5
set track_pitch  0.8
set axis_gap     1.2
set exit_x       1.5
set stub_width   0.26
set rail_width   1.2

# Tracks from the top of the channel down; nets on one track never overlap.
# hold_late_b has no neighbour over its span, as it is the weakest long net
# and hold_late moves against it. The static PD track lies between TRK and
# TRK_B, which switch against each other.
set track_order {
    {trk_mid hold_late_b hold_top}
    {clk_b hold_mid}
    {clk_buf}
    {TRK_B}
    {PD}
    {TRK}
    {hold_late}
    {trk_off trk_late}
    {PDB HOLD}
    {CLK trkb_mid}
    {nand_mid}
}

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

proc is_long {name} { return [expr {[dict get $::sizes($name) l] > 0.26}] }
proc is_pmos {name} { return [string match MP* $name] }
proc ring_half {name} {
    lassign [fingers $::sizes($name)] nf l
    return [expr {$nf / 2.0 * [finger_pitch $l] + 0.57}]
}

proc finger_width {name} { lindex [fingers $::sizes($name)] 2 }

# Every device sits on the channel, which keeps gate and drain drops short;
# the sources run out to the rails on metal2. PMOS gate pads face the channel
# below; NMOS devices are turned upside down so that theirs face it too.
proc device_y {name} {
    set half [expr {[finger_width $name] / 2.0}]
    if {[is_pmos $name]} { return [expr {$::y_vdd - $::p_reach + $half + 0.32}] }
    return [expr {$::y_vss + $::n_reach - $half - 0.275}]
}
proc outer_ring_y {name} {
    set ring [expr {[finger_width $name] / 2.0 + ([is_pmos $name] ? 0.83 : 0.785)}]
    return [expr {$::device($name) - [inward $name] * $ring}]
}
proc inward {name} { return [expr {[is_pmos $name] ? -1 : 1}] }
proc bar_y {name side} {
    set pad [expr {[finger_width $name] / 2.0 + ([is_pmos $name] ? 0.32 : 0.275)}]
    set sign [expr {$side eq "inner" ? [inward $name] : -[inward $name]}]
    return [expr {$::device($name) + $sign * $pad}]
}
proc strip_y {name side} {
    set width [finger_width $name]
    if {$width < 1.06} { return $::device($name) }
    set sign [expr {$side eq "inner" ? [inward $name] : -[inward $name]}]
    return [expr {$::device($name) + $sign * ($width / 2.0 - 0.25)}]
}
proc rail_y {name} { return [expr {[is_pmos $name] ? $::y_vdd : $::y_vss}] }
proc strip_at {name index} {
    lassign [fingers $::sizes($name)] nf l
    return [expr {$::centre($name) + [strip_x $nf $l $index]}]
}

proc put {name x_center {y_center ""}} {
    global sizes centre device
    lassign [fingers $sizes($name)] nf l width
    set model [expr {[is_pmos $name] ? "pfet_01v8" : "nfet_01v8"}]
    set flip [expr {[is_pmos $name] ? "" : "upsidedown"}]
    set centre($name) $x_center
    set device($name) [expr {$y_center eq "" ? [device_y $name] : $y_center}]
    place $name $model $x_center $device($name) $flip w $width l $l nf $nf guard 1
    # a lone far gate pad is closed up to the metal1 area
    if {($nf == 1 || [is_long $name]) && $l < 0.5} {
        set half [expr {max([gate_x $nf $l [expr {$nf - 1}]] + ($l - 0.04) / 2.0, 0.25)}]
        hwire metal1 [bar_y $name outer] [expr {$x_center - $half}] [expr {$x_center + $half}] 0.23
    }
}

# Devices side by side from an edge; returns the far edge
proc row {names edge direction gap} {
    foreach name $names {
        set half [ring_half $name]
        put $name [expr {$edge + $direction * $half}]
        set edge [expr {$edge + $direction * (2 * $half + $gap)}]
    }
    return $edge
}

# ---------------------------------------------------------------- channel wiring
proc track_y {net} { return $::track($net) }

# Metal2 drop from a device into the channel, with its cut onto the track
proc stub {net x y {width ""}} {
    global stubs reach
    if {$width eq ""} { set width $::stub_width }
    set y_track [track_y $net]
    vwire metal2 $x $y $y_track $width
    via via2 $x $y_track
    lappend reach($net) $x
    lappend stubs [list $net $x {*}[span [list $y $y_track]] $width]
}

# Strips of one net: a bar on metal2 where there are several, then either a
# drop from each strip to its ring and rail or one drop into the channel
proc terminal {name indices net side} {
    lassign [fingers $::sizes($name)] nf l
    set y [strip_y $name $side]
    if {[llength $indices] > 1} {
        strap $::centre($name) 1 $y $nf $l $indices
    } else {
        via via1 [strip_at $name $indices] $y
    }
    if {$net in {VDD VSS}} {
        foreach index $indices {
            set x_strip [strip_at $name $index]
            vwire metal2 $x_strip $y [rail_y $name] 0.32
            via via1 $x_strip [rail_y $name]
            via via1 $x_strip [outer_ring_y $name]
        }
        return
    }
    stub $net [strip_at $name [lindex $indices end]] $y [expr {[llength $indices] > 1 ? 0.32 : ""}]
}

# Gate bars joined on a metal2 riser beside the ring, which drops into the channel
proc gate {name net side} {
    lassign [fingers $::sizes($name)] nf l
    set x0 $::centre($name)
    set x_riser [expr {$x0 + $side * [ring_half $name]}]
    set y_inner [bar_y $name inner]
    if {[is_long $name]} {
        long_gate_bar $x0 $y_inner $nf $l
        hwire metal1 $y_inner $x_riser $x0 0.23
    } else {
        gate_bar $x0 1 $y_inner $nf $l bottom $x_riser $x0
    }
    via via1 $x_riser $y_inner
    set y_from $y_inner
    if {![is_long $name] && $nf > 1} {
        set y_from [bar_y $name outer]
        gate_bar $x0 1 $y_from $nf $l top $x_riser $x0
        via via1 $x_riser $y_from
    }
    stub $net $x_riser $y_from
}

proc wire_device {name} {
    lassign $::nets($name) gate_net even_net odd_net riser
    set x0 $::centre($name)
    ring_tie [expr {$x0 - [ring_half $name]}] [expr {$x0 + [ring_half $name]}] [outer_ring_y $name]
    lassign [fingers $::sizes($name)] nf
    if {$nf == 1} {
        set even 0
        set odd 1
    } else {
        set even [strips $nf 0]
        set odd [strips $nf 1]
    }
    # a net on the supply takes the outer strap; a series device whose
    # nets both go to the channel keeps its wider group outside
    set even_side [expr {$even_net in {VDD VSS} || [llength $even] > 1 && $odd_net ni {VDD VSS} ? "outer" : "inner"}]
    terminal $name $even $even_net $even_side
    terminal $name $odd $odd_net inner
    gate $name $gate_net $riser
}

# Inverter column in the channel, NMOS below PMOS, for the delay chains and
# the PD inverter. Every gate and drain line stays inside the column, and the
# sources run out to the rails under the tracks.
proc column {pmos nmos x_center input output next} {
    global device y_mid
    set half [column_half $pmos $nmos]
    put $pmos $x_center [expr {$y_mid + 0.25 + [finger_width $pmos] / 2.0 + 1.095}]
    put $nmos $x_center [expr {$y_mid - 0.25 - [finger_width $nmos] / 2.0 - 0.87}]
    # the well reaches up into the PMOS row well, as a gap would be too narrow
    rect nwell [expr {$x_center - $half - 0.5}] [expr {$y_mid + 0.25}] [expr {$x_center + $half + 0.5}] $::y_vdd

    set y_join [expr {$y_mid - 0.3}]
    set y_jump [expr {$y_mid + 0.2}]
    foreach name [list $pmos $nmos] {
        set rail [expr {[is_pmos $name] ? "VDD" : "VSS"}]
        terminal $name 0 $rail outer
        ring_tie [expr {$x_center - [ring_half $name]}] [expr {$x_center + [ring_half $name]}] [outer_ring_y $name]
        lappend ::stubs [list $rail [strip_at $name 0] {*}[span [list $device($name) [rail_y $name]]] 0.32]

        set y_strip($name) [strip_y $name inner]
        set x_drain($name) [strip_at $name 1]
        via via1 $x_drain($name) $y_strip($name)
        vwire metal2 $x_drain($name) $y_strip($name) $y_join 0.32
    }
    hwire metal2 $y_join $x_drain($pmos) $x_drain($nmos) 0.32
    vwire metal1 $x_center [bar_y $pmos inner] [bar_y $nmos inner] 0.23
    if {[is_long $pmos]} { long_gate_bar $x_center [bar_y $pmos inner] 1 [dict get $::sizes($pmos) l] }

    if {$input ne ""} {
        set x_tap [expr {$x_center - $half - 0.35}]
        via via1 $x_tap $y_jump
        hwire metal1 $y_jump $x_tap $x_center 0.23
        stub $input $x_tap $y_jump
    }
    # outputs leave on the drain strip further from the sources
    foreach net $output {
        stub $net [expr {max($x_drain($pmos), $x_drain($nmos))}] $y_mid 0.32
    }
    if {$next ne ""} {
        via via1 $x_drain($pmos) $y_jump
        hwire metal1 $y_jump $x_drain($pmos) $next 0.23
    }
}

proc column_half {pmos nmos} { return [expr {max([ring_half $pmos], [ring_half $nmos])}] }

# Columns left to right in chain order from a left edge; returns the right edge
proc chain_width {pairs} {
    set width [expr {-$::column_gap}]
    foreach pair $pairs { set width [expr {$width + 2 * [column_half {*}$pair] + $::column_gap}] }
    return $width
}
proc chain {pairs edge inputs outputs} {
    set centres {}
    foreach pair $pairs {
        set half [column_half {*}$pair]
        lappend centres [expr {$edge + $half}]
        set edge [expr {$edge + 2 * $half + $::column_gap}]
    }
    foreach pair $pairs centre $centres next [lrange $centres 1 end] input $inputs output $outputs {
        column {*}$pair $centre $input $output $next
    }
    return [expr {$edge - $::column_gap}]
}

# ============================================================================
load nyash_driver
drc off
snap internal

# ---------------------------------------------------------------- rows and tracks
set y_vss 0.0
set n_reach 0.0
foreach name [array names sizes MN*] {
    set n_reach [expr {max($n_reach, [finger_width $name] + 0.785 + 0.275)}]
}
set p_reach 0.0
foreach name [array names sizes MP*] {
    set p_reach [expr {max($p_reach, [finger_width $name] + 0.83 + 0.32)}]
}
set track_bottom [expr {$y_vss + $n_reach + 0.7}]
set track_top    [expr {$track_bottom + ([llength $track_order] - 1) * $track_pitch}]
set y_vdd        [expr {$track_top + 0.7 + $p_reach}]
foreach nets_on_track $track_order index [lsearch -all $track_order *] {
    foreach net $nets_on_track {
        set track($net) [expr {$track_top - $index * $track_pitch}]
        set reach($net) {}
    }
}
set y_mid [expr {($track_top + $track_bottom) / 2.0}]
set stubs {}

# ---------------------------------------------------------------- devices
# Left of the axis: TRK stage, trk_off driver, clock buffer, NAND input and
# the PD inverter. Right: TRK_B stage, the two delay chains and the HOLD
# stage, so that the weak chain outputs stay short.
proc slot {pmos nmos edge direction} {
    set p_end [row $pmos $edge $direction $::device_gap]
    set n_end [row $nmos $edge $direction $::device_gap]
    return [expr {$direction < 0 ? min($p_end, $n_end) : max($p_end, $n_end)}]
}

set edge [expr {-$axis_gap}]
set edge [slot {MPTRK2 MPTRK1} {MNTRK MNTRKK} $edge -1]
set edge [slot {MP3} {MN3} $edge -1]
set edge [slot {MP2} {MN2} $edge -1]
set edge [slot {MP1P MP1} {MN1P MN1} $edge -1]
set x_left [expr {$edge + $device_gap - [chain_width {{MPIN MNIN}}]}]
chain {{MPIN MNIN}} $x_left PD PDB

set edge $axis_gap
set edge [slot {MPTRKB MPTRKBK} {MNTRKB1 MNTRKB2} $edge 1]
set edge [chain {{MPDH1 MNDH1} {MPDH2 MNDH2} {MPDH3 MNDH3} {MPDH4 MNDH4}} $edge \
              {HOLD "" "" ""} {"" "" hold_late_b hold_late}]
set edge [chain {{MPDT1 MNDT1} {MPDT2 MNDT2} {MPDT3 MNDT3} {MPDT4 MNDT4}} [expr {$edge + $column_gap}] \
              {TRK "" "" ""} {"" "" "" trk_late}]
set x_right [expr {[slot {MPHOLD2 MPHOLD1 MPHOLDP} {MNHOLD2 MNHOLD1 MNHOLDP} [expr {$edge + $device_gap}] 1] - $device_gap}]

foreach name [array names nets] { wire_device $name }

# ---------------------------------------------------------------- channel check
# Drops of different nets must clear each other, and each other's cut pads,
# by the metal2 spacing
proc clearance {a b} {
    lassign $a net_a x_a low_a high_a width_a
    lassign $b net_b x_b low_b high_b width_b
    set distance [expr {abs($x_a - $x_b)}]
    set worst 1.0
    if {$low_a < $high_b + 0.14 && $low_b < $high_a + 0.14} {
        set worst [expr {$distance - $width_a / 2.0 - $width_b / 2.0}]
    }
    foreach net [list $net_a $net_b] low [list $low_b $low_a] high [list $high_b $high_a] width [list $width_b $width_a] {
        if {![info exists ::track($net)]} { continue }
        if {$::track($net) < $high + 0.35 && $::track($net) > $low - 0.35} {
            set worst [expr {min($worst, $distance - 0.185 - $width / 2.0)}]
        }
    }
    return $worst
}
foreach a $stubs {
    foreach b $stubs {
        if {[lindex $a 0] eq [lindex $b 0] || [string compare $a $b] > 0} { continue }
        if {[clearance $a $b] < 0.14} {
            error "drops too close: $a and $b"
        }
    }
}

# ---------------------------------------------------------------- outputs
# TRK_B runs along its track over the mirror image of the TRK span, and both
# metal4 exits reach down to the lower track, so that both outputs carry the
# same wiring inside the cell.
set x_left_edge  [expr {$x_left - 0.6}]
set x_right_edge [expr {$x_right + 0.6}]
set y_top        [expr {$y_vdd + $rail_width - 0.115}]
lappend reach(TRK) [expr {-$exit_x}]
lappend reach(TRK_B) $exit_x {*}[lmap x_end [span $reach(TRK)] {expr {-$x_end}}]
set y_exit [expr {min($track(TRK), $track(TRK_B))}]
foreach net {TRK TRK_B} x_exit [list [expr {-$exit_x}] $exit_x] {
    via via3 $x_exit $track($net)
    vwire metal4 $x_exit $y_exit $y_top 0.6
    label_net $net metal4 $x_exit [expr {$y_top - 0.3}]
}

# ---------------------------------------------------------------- tracks
lappend reach(CLK)  $x_left_edge
lappend reach(PD)   $x_left_edge
lappend reach(HOLD) $x_right_edge
foreach net [array names reach] {
    if {[llength $reach($net)] == 0} { error "no connection on $net" }
    hwire metal3 $track($net) {*}[span $reach($net)] 0.4
    # cut pads of one net closer than the metal2 spacing are bridged
    set xs [lsort -real $reach($net)]
    foreach x_a [lrange $xs 0 end-1] x_b [lrange $xs 1 end] {
        if {$x_b - $x_a < 0.6} { hwire metal2 $track($net) $x_a $x_b 0.37 }
    }
}
foreach net {CLK PD} { label_net $net metal3 [expr {$x_left_edge + 0.2}] $track($net) }
label_net HOLD metal3 [expr {$x_right_edge - 0.2}] $track(HOLD)

# ---------------------------------------------------------------- supplies
# Rails on metal1 under metal3 straps along the whole cell, and one well
# over the PMOS row
set p_depth 0.0
foreach name [array names sizes MP*] { set p_depth [expr {max($p_depth, [finger_width $name] + 1.66)}] }
rect nwell $x_left_edge [expr {$y_vdd - $p_depth - 0.265}] $x_right_edge [expr {$y_vdd + 0.265}]

foreach net {VDD VSS} y_ring [list $y_vdd $y_vss] side {1 -1} {
    set y_rail [expr {$y_ring + $side * ($rail_width / 2.0 - 0.115)}]
    hwire metal1 $y_rail $x_left_edge $x_right_edge $rail_width
    hwire metal3 $y_rail $x_left_edge $x_right_edge $rail_width
    set y_cut [expr {$y_ring + $side * 0.55}]
    for {set x_cut [expr {$x_left_edge + 0.5}]} {$x_cut < $x_right_edge - 0.4} {set x_cut [expr {$x_cut + 2.0}]} {
        stack $x_cut $y_cut {via1 via2}
    }
    label_net $net metal3 [expr {$x_left_edge + 0.5}] $y_rail
}

gds write build/nyash_driver.gds
quit -noprompt
