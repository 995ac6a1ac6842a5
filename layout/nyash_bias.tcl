# ----------------------------------------------------------------------------
# nyash_bias.tcl : layout of the bias mirrors and their filters
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Finger width and length in um, as in the schematic
set mirror_unit   {w 10   l 2   nf 4}
set switch_n1s    {w 10   l 0.5 nf 2}
set switch_nbs    {w 10   l 0.5 nf 4}
set replica_tail  {w 10   l 1   nf 20}
set replica_input {w 10   l 1   nf 8}
set load_diode    {w 12.5 l 1   nf 4}
set sink_n1       {w 10   l 4   nf 2}
set sink_pb       {w 10.5 l 4   nf 2}
set sink_nb       {w 40   l 1   nf 1}
set pull          {w 2    l 0.5 nf 1}
set small         {w 1    l 0.5 nf 1}
set bleeder       {w 2.85 l 38}
set filter        {w 1.41 l 20}
set cap_nb        32.0
set cap_pl        39.0

# PMOS mirror units (MR 1, MC1 5, MC2 10 of 4 fingers each) in two rows,
# so that MC1 and MC2 share a centroid; D marks a dummy.
set upper_units {D MC2 MC1 MC2 MC2 MC2 MC2 MC1 MC2 D}
set lower_units {D MC2 MC1 MC2 MR  MC1 MC2 MC1 MC2 D}
array set unit_drain {MR IBIAS MC1 N1S MC2 NBS}

# ---------------------------------------------------------------- floorplan
set track_pitch 0.8
set unit_gap    0.43
set device_gap  1.6

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

# Every metal2 shape is kept with its net, so that a short or a spacing
# error between two nets stops the script instead of reaching LVS.
set metal2 {}
proc m2 {net x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    lappend ::metal2 [list $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc m2v {net x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    m2 $net [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}
proc m2h {net y x1 x2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    m2 $net [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}
proc check_metal2 {} {
    set shapes $::metal2
    set count [llength $shapes]
    set found {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net_a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] net_b bx1 by1 bx2 by2
            if {$net_a eq $net_b} continue
            if {$ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
                lappend found [format "%s %.2f %.2f %.2f %.2f / %s %.2f %.2f %.2f %.2f" \
                    $net_a $ax1 $ay1 $ax2 $ay2 $net_b $bx1 $by1 $bx2 $by2]
            }
        }
    }
    if {$found ne ""} { error "metal2 of two nets too close:\n[join $found \n]" }
}

# Channels hold one metal3 track for each net; drops reach them on metal2
proc track_width {net} { return [expr {$net in {VDD VSS} ? 0.8 : 0.4}] }
proc channel {name y_top nets} {
    set y [expr {$y_top - 0.6}]
    foreach net $nets {
        set y [expr {$y - [track_width $net] / 2.0}]
        set ::track($name,$net) $y
        set ::reach($name,$net) {}
        set y [expr {$y - [track_width $net] / 2.0 - ($::track_pitch - 0.4)}]
    }
}

# A drop close to another on the same track joins it on metal2 instead of
# taking a via of its own, which would break the via2 spacing.
proc drop {net channel x y} {
    if {![info exists ::track($channel,$net)]} { error "channel $channel has no track for $net" }
    set y_track $::track($channel,$net)
    m2v $net $x $y $y_track
    foreach other $::reach($channel,$net) {
        if {abs($other - $x) < 0.7} {
            m2h $net $y_track $other $x
            return
        }
    }
    via via2 $x $y_track
    lappend ::reach($channel,$net) $x
}

# ---------------------------------------------------------------- devices
# Offsets from a generator MOS's centre: gate pad, ring and strip centre
proc mos_geometry {device finger length fingers pads} {
    set side [expr {$pads eq "top" ? 1 : -1}]
    if {[string match nfet* $device]} {
        lassign {0.12 0.63 0.155 0.895} pad ring shift edge
    } else {
        lassign {0.14 0.655 0.18 0.92} pad ring shift edge
    }
    set half_x [expr {$fingers * [finger_pitch $length] / 2.0 + 0.835}]
    return [list [expr {$side * ($finger / 2.0 + $pad)}] [expr {$finger / 2.0 + $ring}] \
        [expr {-$side * $shift}] $half_x [expr {$finger / 2.0 + $edge}]]
}

# Generator MOS with its gate pads on one side; returns its geometry
proc place_mos {name device x y sizes pads} {
    dict with sizes {}
    set contacts [expr {$pads eq "top" ? {botc 0} : {topc 0}}]
    place $name $device $x $y "" w $w l $l nf $nf guard 1 {*}$contacts
    return [mos_geometry $device $w $l $nf $pads]
}

# A MOS with source and drain each taken up or down to a channel, its gate
# pad bar run out past the right edge and dropped on the pad side, and its
# ring tied on the given side. An empty gate leaves the bar for the row.
proc mos {name device x y sizes pads source drain gate ring {drain_strip 1}} {
    global channel_up channel_down
    dict with sizes {}
    lassign [place_mos $name $device $x $y $sizes $pads] pad ring_offset shift half_x
    set y_strip [expr {$y + $shift}]
    lassign $source source_net source_side
    lassign $drain drain_net drain_side
    lassign $ring ring_net ring_side
    if {$source_side eq $drain_side} { error "$name: source and drain on one side" }
    set sign [expr {$source_side eq "up" ? 1 : -1}]
    set reach [expr {$nf > 1 ? $w / 4.0 : 0.0}]
    set y_source [expr {$y_strip + $sign * $reach}]
    set y_drain  [expr {$y_strip - $sign * $reach}]

    # source and drain straps
    foreach net [list $source_net $drain_net] y_strap [list $y_source $y_drain] parity {0 1} {
        set xs {}
        foreach index [strips $nf $parity] {
            lappend xs [expr {$x + [strip_x $nf $l $index]}]
            via via1 [lindex $xs end] $y_strap
            m2h $net $y_strap [lindex $xs end] [lindex $xs end]
        }
        m2h $net $y_strap {*}[span $xs]
    }
    set x_source [expr {$x + [strip_x $nf $l 0]}]
    set x_drain  [expr {$x + [strip_x $nf $l $drain_strip]}]
    drop $source_net [set channel_$source_side] $x_source $y_source
    drop $drain_net  [set channel_$drain_side]  $x_drain  $y_drain

    # ring tie, on the source drop where the nets agree
    set ring_sign [expr {$ring_side eq "up" ? 1 : -1}]
    set y_ring [expr {$y + $ring_sign * $ring_offset}]
    if {$ring_net eq $source_net && $ring_side eq $source_side} {
        via mcon $x_source $y_ring
        via via1 $x_source $y_ring
    } else {
        set x_tie [expr {$x + $half_x - 0.9}]
        via mcon $x_tie $y_ring
        via via1 $x_tie $y_ring
        drop $ring_net [set channel_$ring_side] $x_tie $y_ring
    }

    # gate
    long_gate_bar $x [expr {$y + $pad}] $nf $l
    if {$gate ne ""} {
        set x_gate [expr {$x + $half_x + 0.45}]
        hwire metal1 [expr {$y + $pad}] $x $x_gate 0.23
        via via1 $x_gate [expr {$y + $pad}]
        drop $gate [set channel_[expr {$pads eq "top" ? "up" : "down"}]] $x_gate [expr {$y + $pad}]
    }
    return [list [expr {$y + $pad}] $half_x]
}

# Dummy with every terminal on one net, tied on one metal2 column
proc dummy {name device x y sizes pads net side} {
    global channel_up channel_down
    dict with sizes {}
    lassign [place_mos $name $device $x $y $sizes $pads] pad ring shift half_x
    set y_strip [expr {$y + $shift}]
    set xs {}
    for {set index 0} {$index <= $nf} {incr index} {
        lappend xs [expr {$x + [strip_x $nf $l $index]}]
        via via1 [lindex $xs end] $y_strip
    }
    m2h $net $y_strip {*}[span $xs]
    long_gate_bar $x [expr {$y + $pad}] $nf $l
    via via1 $x [expr {$y + $pad}]
    set y_ring [expr {$y + ($side eq "up" ? $ring : -$ring)}]
    via mcon $x $y_ring
    via via1 $x $y_ring
    m2v $net $x {*}[span [list $y_strip [expr {$y + $pad}] $y_ring]]
    drop $net [set channel_$side] $x $y_ring
}

# Poly resistor, top contact up and bottom contact down, ring tied below
proc resistor {name device x y sizes top bottom {ring_net VSS}} {
    global channel_up channel_down
    dict with sizes {}
    place $name $device $x $y "" w $w l $l guard 1
    set contact [expr {$l / 2.0 + 1.0}]
    set half_y  [expr {$l / 2.0 + 2.91}]
    via via1 [expr {$x - 0.25}] [expr {$y + $contact}]
    drop $top $channel_up [expr {$x - 0.25}] [expr {$y + $contact}]
    via via1 [expr {$x + 0.25}] [expr {$y - $contact}]
    drop $bottom $channel_down [expr {$x + 0.25}] [expr {$y - $contact}]
    set y_ring [expr {$y - $half_y + 0.265}]
    if {$bottom eq $ring_net} {
        via mcon [expr {$x + 0.25}] $y_ring
        via via1 [expr {$x + 0.25}] $y_ring
    } else {
        set x_tie [expr {$x + $w / 2.0 + 0.2}]
        via mcon $x_tie $y_ring
        via via1 $x_tie $y_ring
        drop $ring_net $channel_down $x_tie $y_ring
    }
}

# MIM capacitor drawn from its layers, because the generator stops at 30 um.
# The bottom plate is contacted along the right edge on metal4.
proc mim {x y size} {
    set half [expr {$size / 2.0}]
    rect metal3 [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] [expr {$x + $half + 1.66}] [expr {$y + $half + 0.2}]
    rect mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect mimcapcontact [expr {$x - $half + 0.2}] [expr {$y - $half + 0.2}] [expr {$x + $half - 0.2}] [expr {$y + $half - 0.2}]
    rect metal4 [expr {$x - $half + 0.195}] [expr {$y - $half + 0.195}] [expr {$x + $half - 0.195}] [expr {$y + $half - 0.195}]
    rect via3 [expr {$x + $half + 1.24}] [expr {$y - $half + 0.06}] [expr {$x + $half + 1.56}] [expr {$y + $half - 0.06}]
    rect metal4 [expr {$x + $half + 1.16}] [expr {$y - $half - 0.02}] [expr {$x + $half + 1.64}] [expr {$y + $half + 0.02}]
    return [expr {$x + $half + 1.4}]
}

# ============================================================================
load nyash_bias
drc off
snap internal

# ---------------------------------------------------------------- vertical plan
# Rows from the top: mirror units (two rows), PMOS switches and replica,
# NMOS sinks, bleeder resistors; a channel of metal3 tracks between rows.
lassign [mos_geometry pfet_01v8 [dict get $mirror_unit w] [dict get $mirror_unit l] [dict get $mirror_unit nf] top] \
    unit_pad unit_ring unit_shift unit_half unit_edge
set y_vdd_top   0.0
set y_upper     [expr {$y_vdd_top - 1.2 - $unit_edge}]
channel M [expr {$y_upper - $unit_edge}] {N1S NBS IBIAS}
set y_lower     [expr {$track(M,IBIAS) - 1.0 - $unit_edge}]
channel A [expr {$y_lower - $unit_edge}] {VDD N1S NBS PB VREF}
set row2_edge   [expr {[dict get $load_diode w] / 2.0 + 0.92}]
set y_row2      [expr {$track(A,VREF) - 1.0 - $row2_edge}]
channel B [expr {$y_row2 - $row2_edge}] {TD PB PL PDB N1 NBD PD}
set y_row3_top  [expr {$track(B,PD) - 1.0}]
channel C [expr {$y_row3_top - 2.0 * [dict get $sink_nb w] / 2.0 - 2.0 * 0.895}] {VSS NB SNB SN3 PL}
set y_row4_top  [expr {$track(C,PL) - 1.0}]
set y_vss       [expr {$y_row4_top - [dict get $bleeder l] - 2.0 * 2.91 - 1.2}]
set track(T,VDD) $y_vdd_top
set track(Z,VSS) $y_vss
set reach(T,VDD) {}
set reach(Z,VSS) {}

# ---------------------------------------------------------------- mirror units
set unit_pitch [expr {2.0 * $unit_half + $unit_gap}]
set dummy_unit [dict replace $mirror_unit nf 2]
set dummy_half [expr {2 * [finger_pitch [dict get $mirror_unit l]] / 2.0 + 0.835}]
set x_units 0.0

foreach units [list $upper_units $lower_units] y [list $y_upper $y_lower] row {upper lower} {
    set channel_up   [expr {$row eq "upper" ? "T" : "M"}]
    set channel_down [expr {$row eq "upper" ? "M" : "A"}]
    set source_side  [expr {$row eq "upper" ? "up" : "down"}]
    set drain_side   [expr {$row eq "upper" ? "down" : "up"}]
    set drain_strip  [expr {$row eq "upper" ? 1 : 3}]
    set last [expr {[llength $units] - 1}]
    foreach name $units column [lsearch -all $units *] {
        set x [expr {$x_units + ($column - $last / 2.0) * $unit_pitch}]
        if {$name eq "D"} {
            set x [expr {$x + ($column == 0 ? 1 : -1) * ($unit_half - $dummy_half)}]
            dummy M[string toupper $row]D$column pfet_01v8 $x $y $dummy_unit top VDD $source_side
            continue
        }
        mos M${row}_$column pfet_01v8 $x $y $mirror_unit top [list VDD $source_side] \
            [list $unit_drain($name) $drain_side] "" [list VDD $source_side] $drain_strip
    }

    # one gate bar over the eight units, tied to IBIAS in the middle gap
    set x_first [expr {$x_units - ($last / 2.0 - 1) * $unit_pitch}]
    set x_last  [expr {$x_units + ($last / 2.0 - 1) * $unit_pitch}]
    set gate_half [expr {[gate_x 4 2 3] + 0.98}]
    hwire metal1 [expr {$y + $unit_pad}] [expr {$x_first - $gate_half}] [expr {$x_last + $gate_half}] 0.23
    via via1 $x_units [expr {$y + $unit_pad}]
    drop IBIAS M $x_units [expr {$y + $unit_pad}]
}
set x_row_left  [expr {$x_units - ([llength $upper_units] - 1) / 2.0 * $unit_pitch - $unit_half}]
set x_row_right [expr {$x_units + ([llength $upper_units] - 1) / 2.0 * $unit_pitch + $unit_half}]
rect nwell [expr {$x_row_left - 0.5}] [expr {$y_lower - $unit_edge}] [expr {$x_row_right + 0.5}] [expr {$y_upper + $unit_edge}]

# ---------------------------------------------------------------- PMOS row
# Switches of the copies, replica tail and input, PL diode, PD pull-ups
set channel_up A
set channel_down B
set x [expr {$x_row_left + 2.0}]
set row2 {
    MSC1  pfet_01v8     switch_n1s    bottom {N1S up}   {N1 down}   PD   {VDD up}
    MSC2  pfet_01v8     switch_nbs    bottom {NBS up}   {NBD down}  PD   {VDD up}
    MD    pfet_01v8     replica_tail  top    {VDD up}   {TD down}   PB   {VDD up}
    MIR   pfet_01v8_lvt replica_input top    {TD down}  {PB up}     VREF {VDD up}
    MDL   pfet_01v8_lvt load_diode    bottom {VDD up}   {PL down}   PL   {VDD up}
    MPPB  pfet_01v8     pull          bottom {VDD up}   {PB down}   PDB  {VDD up}
    MPPL  pfet_01v8     pull          bottom {VDD up}   {PL down}   PDB  {VDD up}
    MPI   pfet_01v8     small         bottom {VDD up}   {PDB down}  PD   {VDD up}
}
foreach {name device sizes pads source drain gate ring} $row2 {
    set half [expr {[dict get [set $sizes] nf] * [finger_pitch [dict get [set $sizes] l]] / 2.0 + 0.835}]
    set x [expr {$x + $half}]
    mos $name $device $x $y_row2 [set $sizes] $pads $source $drain $gate $ring
    set x [expr {$x + $half + 0.45 + $device_gap}]
}
rect nwell [expr {$x_row_left + 1.5}] [expr {$y_row2 - $row2_edge}] [expr {$x - $device_gap + 0.8}] [expr {$y_row2 + $row2_edge}]

# ---------------------------------------------------------------- NMOS row
# MN1 between the halves of MN2, then MNB and MN3 as A B B A, all tops level
set channel_up B
set channel_down C
proc row3_y {sizes} { return [expr {$::y_row3_top - [dict get $sizes w] / 2.0 - 0.895}] }
set x [expr {$x_row_left + 2.0}]

set end_sink [dict replace $sink_n1 nf 1]
set half [expr {[finger_pitch 4] / 2.0 + 0.835}]
dummy MNDL nfet_01v8 [expr {$x + $half}] [row3_y $end_sink] $end_sink top VSS down
set x [expr {$x + 2.0 * $half + $unit_gap + $device_gap}]
foreach name {MN2A MN1 MN2B} sizes [list $sink_pb $sink_n1 $sink_pb] drain {PB N1 PB} {
    set half [expr {2 * [finger_pitch 4] / 2.0 + 0.835}]
    set x [expr {$x + $half}]
    mos $name nfet_01v8 $x [row3_y $sizes] $sizes top {VSS down} [list $drain up] N1 {VSS down}
    set x [expr {$x + $half + 0.45 + $device_gap}]
}
set half [expr {[finger_pitch 4] / 2.0 + 0.835}]
dummy MNDR nfet_01v8 [expr {$x + $half}] [row3_y $end_sink] $end_sink top VSS down
set x [expr {$x + 2.0 * $half + $device_gap}]

set half [expr {[finger_pitch 1] / 2.0 + 0.835}]
set y_sink [row3_y $sink_nb]
dummy MNBDL nfet_01v8 [expr {$x + $half}] $y_sink $sink_nb top VSS down
set x [expr {$x + 2.0 * $half + $unit_gap}]
set x_sink_first [expr {$x + $half}]
foreach name {MNB1 MN31 MN32 MNB2} source {SNB SN3 SN3 SNB} drain {NBD PL PL NBD} {
    set x [expr {$x + $half}]
    mos $name nfet_01v8 $x $y_sink $sink_nb top [list $source down] [list $drain up] "" {VSS down}
    set x [expr {$x + $half + $unit_gap}]
}
set x_sink_last [expr {$x - $unit_gap - $half}]
dummy MNBDR nfet_01v8 [expr {$x + $half}] $y_sink $sink_nb top VSS down
set x [expr {$x + 2.0 * $half + $device_gap}]

# one gate bar over MNB and MN3, tied to NBD in the middle gap
lassign [mos_geometry nfet_01v8 [dict get $sink_nb w] 1 1 top] sink_pad
set y_bar [expr {$y_sink + $sink_pad}]
hwire metal1 $y_bar [expr {$x_sink_first - 0.5}] [expr {$x_sink_last + 0.5}] 0.23
set x_bar [expr {($x_sink_first + $x_sink_last) / 2.0}]
via via1 $x_bar $y_bar
drop NBD B $x_bar $y_bar

foreach name {MPN1 MPNB MNI} drain {N1 NBD PDB} {
    set half [expr {[finger_pitch 0.5] / 2.0 + 0.835}]
    set x [expr {$x + $half}]
    mos $name nfet_01v8 $x [row3_y $small] $small top {VSS down} [list $drain up] PD {VSS down}
    set x [expr {$x + $half + 0.45 + $device_gap}]
}

set half [expr {[dict get $filter w] / 2.0 + 0.83}]
set x [expr {$x + $half}]
resistor RNF res_high_po_1p41 $x [expr {$y_row3_top - [dict get $filter l] / 2.0 - 2.91}] $filter NBD NB
set x_row3_right [expr {$x + $half}]

# ---------------------------------------------------------------- bleeders
# RNB and RN3 as A B B A between dummy bodies, tops level under channel C
set channel_up C
set channel_down Z
set half [expr {[dict get $bleeder w] / 2.0 + 0.83}]
set y_res [expr {$y_row4_top - [dict get $bleeder l] / 2.0 - 2.91}]
set x [expr {$x_row_left + 2.0 + $half}]
foreach name {RDL RNB1 RN31 RN32 RNB2 RDR} top {VSS SNB SN3 SN3 SNB VSS} {
    resistor $name res_high_po_2p85 $x $y_res $bleeder $top VSS
    set x [expr {$x + 2.0 * $half + $unit_gap}]
}

# ---------------------------------------------------------------- filter capacitors
# CNB and CPL beside the bleeders, their plates strapped up on metal4
set y_cap_top [expr {$y_row4_top - 1.5}]
set x_cap [expr {$x + 2.0 + $cap_nb / 2.0}]
set x_nb_bottom [mim $x_cap [expr {$y_cap_top - $cap_nb / 2.0}] $cap_nb]
set x_nb_top $x_cap
set x_cap [expr {$x_nb_bottom + 2.5 + $cap_pl / 2.0}]
set x_pl_bottom [mim $x_cap [expr {$y_cap_top - $cap_pl / 2.0}] $cap_pl]
set x_pl_top $x_cap
set x_right [expr {$x_pl_bottom + 2.0}]

foreach net {NB PL} x_top [list $x_nb_top $x_pl_top] {
    vwire metal4 $x_top [expr {$y_cap_top - 2.0}] $track(C,$net) 1.0
    via via3 $x_top $track(C,$net)
    lappend reach(C,$net) $x_top
}
vwire metal4 $x_nb_bottom [expr {$y_cap_top - $cap_nb}] $track(Z,VSS) 0.48
via via3 $x_nb_bottom $track(Z,VSS)
lappend reach(Z,VSS) $x_nb_bottom
vwire metal4 $x_pl_bottom [expr {$y_cap_top - $cap_pl / 2.0}] $track(A,VDD) 0.48
via via3 $x_pl_bottom $track(A,VDD)
lappend reach(A,VDD) $x_pl_bottom

# ---------------------------------------------------------------- links between channels
# Columns left of the rows join each net's tracks; PL goes down on the right.
set x_link [expr {$x_row_left - 1.0}]
foreach {net upper lower} {VDD T A  N1S M A  NBS M A  PB A B  VSS C Z} {
    foreach channel [list $upper $lower] {
        via via2 $x_link $track($channel,$net)
        lappend reach($channel,$net) $x_link
    }
    m2v $net $x_link $track($upper,$net) $track($lower,$net)
    set x_link [expr {$x_link - 1.0}]
}
set x_pl_link [expr {$x_row3_right + 1.5}]
foreach channel {B C} {
    via via2 $x_pl_link $track($channel,PL)
    lappend reach($channel,PL) $x_pl_link
}
m2v PL $x_pl_link $track(B,PL) $track(C,PL)

# ---------------------------------------------------------------- tracks and ports
set x_left [expr {$x_link - 1.0}]
set ports {VDD T VSS Z IBIAS M PB A VREF A PL B PD B NB C}
foreach key [array names track] {
    lassign [split $key ,] channel net
    set width [expr {$net in {VDD VSS} ? 0.8 : 0.4}]
    set xs $reach($key)
    if {[lsearch -exact [lmap {name where} $ports {list $name,$where}] "$net,$channel"] >= 0} {
        lappend xs [expr {$x_left + 0.5}]
    }
    if {$channel in {T Z}} {
        set width 1.2
        lappend xs $x_right
    }
    if {[llength $xs] == 1} { lappend xs [expr {[lindex $xs 0] + 1.0}] }
    hwire metal3 $track($key) {*}[span $xs] $width
}
foreach {net channel} $ports {
    label_net $net metal3 [expr {$x_left + 0.6}] $track($channel,$net)
}

check_metal2
gds write build/nyash_bias.gds
quit -noprompt
