# ----------------------------------------------------------------------------
# nyash_core.tcl : common-centroid layout of the sampling core
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Total width and length in um, as in the schematic
set switch_n     {w 40   l 0.15 nf 4}
set switch_p     {w 20   l 0.15 nf 2}
set cancel_n     {w 20   l 0.15 nf 2}
set tie_n        {w 40   l 0.15 nf 8}
set tie_p        {w 16   l 0.15 nf 4}
set tail         {w 400  l 1    nf 40}
set pair         {w 160  l 1    nf 16}
set degeneration {w 1.41 l 3}
set hold_unit    {w 13.5 l 13.5}

# Share of each switch drain and source finger that carries metal1. The
# input fingers hold metal only at their outer end, away from the hold
# fingers, which keeps the coupling from VIN onto the hold node low.
set finger_metal 25

# H2 also carries the S2 and S3 terminals, so H1 takes a metal4 stub of
# this length up the empty gap beside dummy column 0 to balance the wiring.
set hold_trim    16.0

# ---------------------------------------------------------------- floorplan
set unit_gap     2.5
set track_pitch  0.8
set y_nmos       0.0

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

# ============================================================================
load nyash_core
drc off
snap internal

# ---------------------------------------------------------------- switch rows
# NMOS row below, PMOS row above. S1 and S3 mirror each other about x = 0,
# S2 is on the axis, MD1 and MD2 flank S1 and S3, and dummies end the rows.
lassign [fingers $switch_n] n_fingers n_length n_width
lassign [fingers $switch_p] p_fingers p_length p_width
lassign [fingers $cancel_n] c_fingers c_length c_width
if {$c_width != $n_width || $c_length != $n_length || $c_fingers > $n_fingers} {
    error "MD1 and MD2 must fit the fingers of the NMOS switches"
}

set n_device   [list w $n_width l $n_length nf $n_fingers guard 1]
set p_device   [list w $p_width l $p_length nf $p_fingers guard 1]
set n_contacts [list viadrn +$finger_metal viasrc -$finger_metal]
set p_contacts [list viadrn -$finger_metal viasrc +$finger_metal]

set switch_pitch [expr {$n_fingers * [finger_pitch $n_length] + 4.08}]
set y_pmos [expr {$y_nmos + ($n_width + $p_width) / 2.0 + 5.0}]
set x_s1 [expr {-$switch_pitch}]
set x_s3 $switch_pitch

place MN1 nfet_01v8_lvt $x_s1 $y_nmos ""       {*}$n_device {*}$n_contacts
place MN2 nfet_01v8_lvt 0     $y_nmos ""       {*}$n_device {*}$n_contacts
place MN3 nfet_01v8_lvt $x_s3 $y_nmos sideways {*}$n_device {*}$n_contacts
place MP1 pfet_01v8     $x_s1 $y_pmos ""       {*}$p_device {*}$p_contacts
place MP2 pfet_01v8     0     $y_pmos ""       {*}$p_device {*}$p_contacts
place MP3 pfet_01v8     $x_s3 $y_pmos sideways {*}$p_device {*}$p_contacts

foreach side {-1 1} suffix {L R} flip {"" sideways} name {MD1 MD2} {
    set x [expr {$side * $switch_pitch}]
    place $name     nfet_01v8_lvt [expr {2 * $x}] $y_nmos $flip w $c_width l $c_length nf $c_fingers guard 1
    place DN$suffix nfet_01v8_lvt [expr {3 * $x}] $y_nmos ""    w $n_width l $n_length nf 2 guard 1
    place DP$suffix pfet_01v8     [expr {2 * $x}] $y_pmos ""    w $p_width l $p_length nf 2 guard 1
}

# Heights and columns within the switch rows
set n_pad     [expr {$n_width / 2.0 + 0.275}]
set p_pad     [expr {$p_width / 2.0 + 0.32}]
set n_ring    [expr {$n_width / 2.0 + 0.785}]
set p_ring    [expr {$p_width / 2.0 + 0.83}]
set n_bar     [expr {$n_width / 2.0 - 0.75}]
set p_bar     [expr {$p_width / 2.0 - 0.75}]
set y_mid     [expr {($y_nmos + $n_ring + $y_pmos - $p_ring) / 2.0}]
set y_vin     [expr {$y_nmos - $n_ring - 1.2}]
set y_vin_top [expr {$y_pmos + $p_ring + 1.5}]
set y_port    [expr {$y_vin - 1.5}]
set y_trk_b   [expr {$y_port - 1.0}]
set y_shield  [expr {$y_vin_top + 1.6}]
set x_vin     [expr {3 * $switch_pitch + 2.5}]
set x_clock   [expr {$switch_pitch + $n_fingers / 2.0 * [finger_pitch $n_length] + 1.47}]
set x_clock_b [expr {$x_clock + 1.2}]
set x_riser   [expr {$switch_pitch / 2.0}]
set x_hold_s2 [strip_x $n_fingers $n_length [expr {$n_fingers - 1}]]

# ---------------------------------------------------------------- switches
# One proc draws S1 (side -1), S2 (0) and S3 (+1), which gives S1 and S3 the
# same wiring from VIN onto their hold node. Input strips are even.
proc switch_cell {side} {
    global switch_pitch y_nmos y_pmos n_fingers n_length p_fingers p_length x_s1
    global n_bar p_bar n_pad p_pad y_mid y_vin y_vin_top x_vin x_clock x_clock_b

    set x0 [expr {$side * $switch_pitch}]
    set mirror [expr {$side > 0 ? -1 : 1}]
    foreach {y fingers length parity} [list [expr {$y_nmos - $n_bar}] $n_fingers $n_length 0 \
                                            [expr {$y_nmos + $n_bar}] $n_fingers $n_length 1 \
                                            [expr {$y_pmos + $p_bar}] $p_fingers $p_length 0 \
                                            [expr {$y_pmos - $p_bar}] $p_fingers $p_length 1] {
        strap $x0 $mirror $y $fingers $length [strips $fingers $parity]
    }

    # hold strips meet in the channel between the rows
    set x_hold_n [expr {$x0 + $mirror * [strip_x $n_fingers $n_length [expr {$n_fingers - 1}]]}]
    set x_hold_p [expr {$x0 + $mirror * [strip_x $p_fingers $p_length 1]}]
    vwire metal2 $x_hold_n [expr {$y_nmos + $n_bar}] $y_mid 0.32
    vwire metal2 $x_hold_p [expr {$y_pmos - $p_bar}] $y_mid 0.32
    hwire metal2 $y_mid $x_hold_n $x_hold_p 0.37
    via via2 $x_hold_n $y_mid

    # gate bars at both ends, joined in the outer gap or, for S2, at S1
    foreach {y x pad fingers length} [list $y_nmos [expr {$side * $x_clock}] $n_pad $n_fingers $n_length \
                                          $y_pmos [expr {$side * $x_clock_b}] $p_pad $p_fingers $p_length] {
        if {$side == 0} { set x $x_s1 }
        foreach sign {1 -1} part {top bottom} {
            gate_bar $x0 $mirror [expr {$y + $sign * $pad}] $fingers $length $part $x $x0
        }
        if {$side == 0} { continue }
        via via1 $x [expr {$y - $pad}]
        via via1 $x [expr {$y + $pad}]
        vwire metal2 $x [expr {$y - $pad}] [expr {$y + $pad}] 0.32
    }
    if {$side == 0} { return }

    # input drops to the VIN bus below and the VIN piece above
    set x_in_n [expr {$x0 + $mirror * [strip_x $n_fingers $n_length 0]}]
    vwire metal2 $x_in_n [expr {$y_nmos - $n_bar}] $y_vin 0.32
    via via2 $x_in_n $y_vin
    set x_in_p [expr {$x0 + $mirror * [strip_x $p_fingers $p_length 0]}]
    vwire metal2 $x_in_p [expr {$y_pmos + $p_bar}] $y_vin_top 0.32
    via via2 $x_in_p $y_vin_top
    hwire metal3 $y_vin_top $x_in_p [expr {$side * $x_vin}] 0.5
    vwire metal3 [expr {$side * $x_vin}] $y_vin $y_vin_top 0.5
}

# S1: H1, TRK, TRK_B; S2: H2, TRK, TRK_B; S3: H2, OFF_N, OFF_P
foreach side {-1 0 1} { switch_cell $side }

# VREF rises on metal4 along the axis, from the port through MN2 to MP2
set y_vref_top [expr {$y_pmos + $p_bar + 0.5}]
via via2 $x_hold_s2 [expr {$y_nmos - $n_bar}]
hwire metal3 [expr {$y_nmos - $n_bar}] $x_hold_s2 0 0.37
via via3 0 [expr {$y_nmos - $n_bar}]
via via2 0 [expr {$y_pmos + $p_bar}]
vwire metal3 0 [expr {$y_pmos + $p_bar}] $y_vref_top 0.37
via via3 0 $y_vref_top
vwire metal4 0 $y_port $y_vref_top 0.4

# ---------------------------------------------------------------- charge cancelling dummies
# MD1 and MD2 are mirror images, with every strip on the hold node. Their
# gates take TRK_B from the pin at the middle of a track below the VIN bus,
# on metal3 bridges because a metal2 feed would cross OFF_N. H1 reaches as
# far towards the axis as the S2 branch of H2, to mirror its channel bar.
foreach side {-1 1} {
    set x0 [expr {2 * $side * $switch_pitch}]
    set mirror [expr {-$side}]
    set x_gate [expr {$side * $x_clock_b}]
    strap $x0 $mirror [expr {$y_nmos + $n_bar}] $c_fingers $c_length [concat [strips $c_fingers 0] [strips $c_fingers 1]]
    set x_cancel [expr {$x0 + $mirror * [strip_x $c_fingers $c_length $c_fingers]}]
    vwire metal2 $x_cancel [expr {$y_nmos + $n_bar}] $y_mid 0.32
    via via2 $x_cancel $y_mid
    hwire metal3 $y_mid [expr {$side * $x_hold_s2}] $x_cancel 0.4
    via via3 [expr {$side * $x_riser}] $y_mid
    foreach sign {1 -1} part {top bottom} {
        gate_bar $x0 $mirror [expr {$y_nmos + $sign * $n_pad}] $c_fingers $c_length $part $x_gate $x0
        stack $x_gate [expr {$y_nmos + $sign * $n_pad}] {via1 via2}
    }
    vwire metal3 $x_gate [expr {$y_nmos - $n_pad}] [expr {$y_nmos + $n_pad}] 0.4
    vwire metal2 $x_gate $y_trk_b [expr {$y_nmos - $n_pad}] 0.32
    via via2 $x_gate $y_trk_b
}
hwire metal3 $y_trk_b [expr {-$x_clock_b}] $x_clock_b 0.4

# ---------------------------------------------------------------- VIN, clocks, ports
hwire metal3 $y_vin [expr {-$x_vin}] $x_vin 0.5
vwire metal2 [expr {-$x_clock}]   $y_port [expr {$y_nmos - $n_pad}] 0.32
vwire metal2 [expr {-$x_clock_b}] $y_port [expr {$y_pmos - $p_pad}] 0.32

label_net VIN   metal3 0 $y_vin
label_net VREF  metal4 0 $y_port
label_net TRK   metal2 [expr {-$x_clock}] $y_port
label_net TRK_B metal3 0 $y_trk_b

# ---------------------------------------------------------------- switch dummies
# Every strip and gate tied to the row rail
proc tie_short_dummy {x y length ring pad} {
    strap $x 1 $y 2 $length {0 1 2}
    foreach sign {1 -1} part {top bottom} {
        set x_gate [expr {$x + [gate_x 2 $length [expr {$part eq "top"}]]}]
        gate_bar $x 1 [expr {$y + $sign * $pad}] 2 $length $part $x_gate $x_gate
        vwire metal1 $x_gate [expr {$y + $sign * $pad}] [expr {$y + $sign * $ring}] 0.23
    }
    set x_strip [expr {$x + [strip_x 2 $length 2]}]
    vwire metal2 $x_strip $y [expr {$y - $ring}] 0.32
    via via1 $x_strip [expr {$y - $ring}]
}

foreach side {-1 1} {
    tie_short_dummy [expr {3 * $side * $switch_pitch}] $y_nmos $n_length $n_ring $n_pad
    tie_short_dummy [expr {2 * $side * $switch_pitch}] $y_pmos $p_length $p_ring $p_pad
}

# ---------------------------------------------------------------- replica gate ties
# MNT holds OFF_N at VSS and MPT holds OFF_P at VDD, beside the S3 end. Each
# gate goes to the other row's rail.
set tie_half  [expr {[dict get $tie_n nf] / 2.0 * [finger_pitch [dict get $tie_n l]]}]
set x_tie     [expr {$x_vin + 2.1 + $tie_half}]
set x_tn_gate [expr {$x_tie + $tie_half + 1.6}]

foreach {name device sizes y pad_extra ring_extra offset x_drain x_gate y_rail y_gate_rail} [list \
        MNT nfet_01v8 $tie_n $y_nmos 0.275 0.785 1.2 $x_clock   $x_tn_gate \
            [expr {$y_nmos - $n_ring}] [expr {$y_pmos - $p_ring}] \
        MPT pfet_01v8 $tie_p $y_pmos 0.32  0.83  1.0 $x_clock_b [expr {$x_tn_gate - 1.0}] \
            [expr {$y_pmos - $p_ring}] [expr {$y_nmos + $n_ring}]] {
    lassign [fingers $sizes] fingers length width
    place $name $device $x_tie $y "" w $width l $length nf $fingers guard 1
    set pad [expr {$width / 2.0 + $pad_extra}]
    set ring [expr {$y - $width / 2.0 - $ring_extra}]
    set ring_x [expr {$fingers / 2.0 * [finger_pitch $length] + 0.57}]

    strap $x_tie 1 [expr {$y - $offset}] $fingers $length [strips $fingers 0]
    strap $x_tie 1 [expr {$y + $offset}] $fingers $length [strips $fingers 1]
    set x_source [expr {$x_tie + [strip_x $fingers $length 0]}]
    vwire metal2 $x_source [expr {$y - $offset}] $y_rail 0.32
    via via1 $x_source $y_rail
    ring_tie [expr {$x_tie - $ring_x}] [expr {$x_tie + $ring_x}] $ring
    via via1 $x_source $ring
    hwire metal2 [expr {$y + $offset}] $x_drain [expr {$x_tie + [strip_x $fingers $length 1]}] 0.32

    foreach sign {1 -1} part {top bottom} {
        gate_bar $x_tie 1 [expr {$y + $sign * $pad}] $fingers $length $part $x_tie $x_gate
        via via1 $x_gate [expr {$y + $sign * $pad}]
    }
    vwire metal2 $x_gate [expr {$y_gate_rail > $y ? $y - $pad : $y + $pad}] $y_gate_rail 0.32
    via via1 $x_gate $y_gate_rail
}

# ---------------------------------------------------------------- switch supplies
# Guard-ring rails: VSS along the NMOS row, VDD along the PMOS row
set rail_end [expr {$x_tn_gate + 0.5}]
foreach y [list $y_nmos $y_pmos] ring [list $n_ring $p_ring] {
    ring_tie [expr {-$rail_end}] $rail_end [expr {$y - $ring}]
    ring_tie [expr {-$rail_end}] $rail_end [expr {$y + $ring}]
    vwire metal1 [expr {0.3 - $rail_end}] [expr {$y - $ring}] [expr {$y + $ring}] 0.3
}
label_net VSS metal1 [expr {2.0 - $rail_end}] [expr {$y_nmos - $n_ring}]

# ---------------------------------------------------------------- hold capacitors
# Two rows of unit capacitors, A = CH1 (H1) and B = CH2 (H2), ABBA below
# and BAAB above, with a dummy unit closing each row. The wiring of H2 is
# that of H1 turned through 180 degrees: outer units on a metal3 track
# outside the array, inner units on a metal4 jog in the middle channel, and
# both on a riser in the gap between columns 1 and 2 (H1) or 3 and 4 (H2).
lassign [dict values $hold_unit] unit_w unit_l
set unit_x    [expr {$unit_w + 1.86}]
set unit_y    [expr {$unit_l + 0.4}]
set col_pitch [expr {$unit_x + $unit_gap}]
set array_x   [expr {3 * $col_pitch - $unit_gap / 2.0}]
set y_row0    [expr {$y_shield + $unit_y / 2.0 + 3.05}]
set y_row1    [expr {$y_row0 + $unit_y + $unit_gap}]
set y_cap_mid [expr {($y_row0 + $y_row1) / 2.0}]
set plate_x   -0.73
set plate_h   [expr {$unit_l / 2.0 - 0.195}]

# The bottom plate contact sits on the right of each unit, so the metal4
# gaps lie 0.19 um right of the column boundaries.
foreach net {H1 H2} side {-1 1} {
    set x_gap($net)   [expr {$side * $col_pitch + 0.19}]
    set y_outer($net) [expr {$y_cap_mid + $side * ($unit_y + $unit_gap / 2.0 + 1.5)}]
    set y_inner($net) [expr {$y_cap_mid - $side * 0.6}]
    set outer($net)   $x_gap($net)
    set inner($net)   $x_gap($net)
}

foreach {y pattern} [list $y_row0 {D A B B A D} $y_row1 {D B A A B D}] row {0 1} {
    set toward_mid [expr {1 - 2 * $row}]
    foreach kind $pattern column {0 1 2 3 4 5} {
        set x [expr {($column - 2.5) * $col_pitch}]
        place C$kind$row$column cap_mim_m3_1 $x $y "" w $unit_w l $unit_l
        set y_near [expr {$y + $toward_mid * $plate_h}]
        if {$kind eq "D"} {
            vwire metal4 [expr {$x + $plate_x}] $y_near $y_cap_mid 1.0
            via via3 [expr {$x + $plate_x}] $y_cap_mid
        } else {
            set net [expr {$kind eq "A" ? "H1" : "H2"}]
            set x_tab [expr {$net eq "H1" ? $x + $plate_x : $x - $plate_x}]
            # outer units: A below, B above
            if {($net eq "H1") == ($toward_mid == 1)} {
                vwire metal4 $x_tab [expr {$y - $toward_mid * $plate_h}] $y_outer($net) 1.0
                via via3 $x_tab $y_outer($net)
                lappend outer($net) $x_tab
            } else {
                vwire metal4 $x_tab $y_near $y_inner($net) 1.0
                lappend inner($net) $x_tab
            }
        }
    }
}

# H1 trim stub
set x_trim [expr {-2 * $col_pitch + 0.19}]
lappend outer(H1) $x_trim
via via3 $x_trim $y_outer(H1)
vwire metal4 $x_trim $y_outer(H1) [expr {$y_outer(H1) + $hold_trim}] 2.0

foreach net {H1 H2} {
    hwire metal3 $y_outer($net) {*}[span $outer($net)] 0.5
    via via3 $x_gap($net) $y_outer($net)
    hwire metal4 $y_inner($net) {*}[span $inner($net)] 0.5
}

# Bottom plates share one VSS plane, fed from the NMOS rail
set x_vss [expr {-2.5 * $col_pitch}]
rect metal3 [expr {-$array_x}] [expr {$y_row0 - $unit_y / 2.0}] $array_x [expr {$y_row1 + $unit_y / 2.0}]
hwire metal1 [expr {$y_nmos - $n_ring}] $x_vss [expr {-$rail_end}] 0.23
stack $x_vss [expr {$y_nmos - $n_ring}] {via1 via2}
vwire metal3 $x_vss [expr {$y_nmos - $n_ring}] $y_row0 0.6

# Grounded shield under the hold jogs, above the VIN pieces
hwire metal3 $y_shield $x_vss [expr {$x_vin + 1.5}] 0.6

# ---------------------------------------------------------------- input pairs and tails
# Each device is split in two halves, A1 B1 A2 B2 | B2 A2 B1 A1, so that all
# four share one centroid. Each tail half sits above its pair half.
lassign [fingers $pair] q_fingers q_length q_width
lassign [fingers $tail] t_fingers t_length t_width
set q_fingers [expr {$q_fingers / 2}]
set t_fingers [expr {$t_fingers / 2}]
if {$q_fingers % 2 || $t_fingers % 2} {
    error "pair and tail finger counts must be multiples of 4"
}

set q_half    [expr {$q_fingers / 2.0 * [finger_pitch $q_length] + 0.835}]
set t_half    [expr {$t_fingers / 2.0 * [finger_pitch $t_length] + 0.835}]
set amp_pitch [expr {2.0 * max($q_half, $t_half) + 0.43}]

# Gate channel below the pairs, with the hold tracks between shields
set gate_order {DB VOUT DA VTRIM VSS H1 VSS H2 VSS}
set y_pair [expr {$y_outer(H2) + 2.7 + ([llength $gate_order] - 1) * $track_pitch + $q_width / 2.0}]
set y_tail [expr {$y_pair + ($q_width + $t_width) / 2.0 + 6.0}]
set q_pad  [expr {$y_pair - $q_width / 2.0 - 0.14}]
set q_ring [expr {$y_pair + $q_width / 2.0 + 0.655}]
set q_top  [expr {$y_pair + $q_width / 2.0 + 0.92}]
set t_pad  [expr {$y_tail + $t_width / 2.0 + 0.14}]
set t_ring [expr {$y_tail + $t_width / 2.0 + 0.655}]

foreach net $gate_order index [lsearch -all $gate_order *] {
    lappend track($net) [expr {$y_pair - $q_width / 2.0 - 1.5 - $track_pitch * $index}]
}
foreach net {T1A T2A T2B T1B} index {0 1 2 3} {
    set track($net) [expr {$q_top + 3.4 - $track_pitch * $index}]
}
set track(PB)  [expr {$t_ring + 1.0}]
set track(VDD) [expr {$t_ring + 2.1}]
foreach net [array names track] { set reach($net) {} }

proc drop {net x y} {
    global track reach
    set y_track [lindex $track($net) 0]
    vwire metal2 $x $y $y_track 0.32
    via via2 $x $y_track
    lappend reach($net) $x
}

# Pair drains sit on odd strips and tail sources on even ones
set devices {MA1 {H2 DA T1A} MB1 {H1 DB T1B} MA2 {VOUT DA T2A} MB2 {VTRIM DB T2B}}
set drain_strip  [expr {$q_fingers / 2 + 1 + ($q_fingers / 2) % 2}]
set source_strip [expr {$t_fingers / 2 + 2 - ($t_fingers / 2) % 2}]

foreach name {MA1 MB1 MA2 MB2 MB2 MA2 MB1 MA1} column {0 1 2 3 4 5 6 7} {
    lassign [dict get $devices $name] gate drain source
    set x [expr {($column - 3.5) * $amp_pitch}]
    place Q$column$name pfet_01v8_lvt $x $y_pair "" w $q_width l $q_length nf $q_fingers guard 1 topc 0
    place T$column$name pfet_01v8     $x $y_tail "" w $t_width l $t_length nf $t_fingers guard 1 botc 0

    # pair half: source on even strips, drain on odd, gate pads below
    strap $x 1 [expr {$y_pair + 3.0}] $q_fingers $q_length [strips $q_fingers 0]
    strap $x 1 [expr {$y_pair - 1.0}] $q_fingers $q_length [strips $q_fingers 1]
    long_gate_bar $x $q_pad $q_fingers $q_length
    set x_gate [expr {$x + [gate_x $q_fingers $q_length [expr {$q_fingers / 2 - 1}]]}]
    via via1 $x_gate $q_pad
    drop $gate $x_gate $q_pad
    drop $drain [expr {$x + [strip_x $q_fingers $q_length $drain_strip]}] [expr {$y_pair - 1.0}]

    # tail half: drain on odd strips, source on even, gate pads above
    strap $x 1 [expr {$y_tail - 3.0}] $t_fingers $t_length [strips $t_fingers 1]
    strap $x 1 [expr {$y_tail + 2.0}] $t_fingers $t_length [strips $t_fingers 0]
    long_gate_bar $x $t_pad $t_fingers $t_length
    set x_gate [expr {$x + [gate_x $t_fingers $t_length [expr {$t_fingers / 2 - 1}]]}]
    via via1 $x_gate $t_pad
    drop PB $x_gate $t_pad
    set x_source [expr {$x + [strip_x $t_fingers $t_length $source_strip]}]
    drop VDD $x_source [expr {$y_tail + 2.0}]
    via via1 $x_source $t_ring

    # tail drain meets the pair source on one metal2 column
    vwire metal2 $x [expr {$y_pair + 3.0}] [expr {$y_tail - 3.0}] 0.32
    via via2 $x $track($source)
    lappend reach($source) $x
}

# ---------------------------------------------------------------- amplifier dummies
set x_amp_dummy [expr {3.5 * $amp_pitch + max($t_half + [finger_pitch $t_length], $q_half + [finger_pitch $q_length]) + 1.43}]
foreach side {-1 1} suffix {L R} {
    set x [expr {$side * $x_amp_dummy}]
    place QD$suffix pfet_01v8_lvt $x $y_pair "" w $q_width l $q_length nf 2 guard 1 topc 0
    place TD$suffix pfet_01v8     $x $y_tail "" w $t_width l $t_length nf 2 guard 1 botc 0
    foreach y [list $y_pair $y_tail] length [list $q_length $t_length] pad [list $q_pad $t_pad] ring [list $q_ring $t_ring] {
        strap $x 1 $y 2 $length {0 1 2}
        long_gate_bar $x $pad 2 $length
        via via1 $x $pad
        vwire metal2 $x {*}[span [list $y $pad $ring]] 0.32
        via via1 $x $ring
        via mcon $x $ring
    }
}
set well_x [expr {$x_amp_dummy + 3.0}]
rect nwell [expr {-$well_x}] [expr {$y_pair - $q_width / 2.0 - 0.92}] $well_x [expr {$y_tail + $t_width / 2.0 + 0.92}]
ring_tie [expr {-$well_x + 0.5}] [expr {$well_x - 0.5}] $t_ring

# ---------------------------------------------------------------- degeneration
# RD1 left and RD2 right, outside the well, each across its pair's halves
lassign [dict values $degeneration] r_width r_length
set y_res [expr {($y_pair + $y_tail) / 2.0}]
set r_pad [expr {$r_length / 2.0 + 1.0}]
foreach side {-1 1} name {RD1 RD2} top {T1A T2A} bottom {T1B T2B} {
    set x [expr {$side * ($well_x + 4.0)}]
    place $name res_high_po_1p41 $x $y_res "" w $r_width l $r_length guard 1
    foreach net [list $top $bottom] sign {1 -1} {
        via via1 [expr {$x - $sign * 0.25}] [expr {$y_res + $sign * $r_pad}]
        drop $net [expr {$x - $sign * 0.25}] [expr {$y_res + $sign * $r_pad}]
    }
}

# ---------------------------------------------------------------- amplifier tracks
# Both hold tracks span every pair column, for equal length
set hold_span [span [concat $reach(H1) $reach(H2)]]
set reach(H1) $hold_span
set reach(H2) $hold_span
set x_vdd [expr {$array_x + 5.0}]
lappend reach(VDD) $x_vdd

# The shield tracks are fed from the capacitor plane at their left end
set x_shield [expr {-$x_amp_dummy}]
lappend reach(VSS) $x_shield [expr {[lindex $hold_span 1] + 1.0}]
hwire metal3 $y_row1 [expr {-$array_x}] $x_shield 0.6
vwire metal3 $x_shield $y_row1 [lindex $track(VSS) 0] 0.6

foreach net [array names track] {
    foreach y $track($net) {
        hwire metal3 $y {*}[span $reach($net)] [expr {$net eq "VDD" ? 0.8 : 0.4}]
    }
}
foreach net {DA DB VOUT VTRIM PB VDD} {
    label_net $net metal3 [expr {[lindex [span $reach($net)] 0] + 0.2}] $track($net)
}

# ---------------------------------------------------------------- hold risers
# Mirror images from the switch channel, over the shield and up the gaps
foreach net {H1 H2} side {-1 1} {
    set x [expr {$side * $x_riser}]
    set y_track [lindex $track($net) 0]
    vwire metal4 $x $y_mid $y_shield 0.4
    hwire metal4 $y_shield $x $x_gap($net) 0.4
    vwire metal4 $x_gap($net) $y_shield $y_track 0.6
    via via3 $x_gap($net) $y_track
    label_net $net metal4 $x_gap($net) $y_cap_mid
}

# VDD comes down to the switch rows outside the array
hwire metal1 [expr {$y_pmos + $p_ring}] $rail_end $x_vdd 0.23
stack $x_vdd [expr {$y_pmos + $p_ring}] {via1 via2 via3}
vwire metal4 $x_vdd [expr {$y_pmos + $p_ring}] $track(VDD) 0.8
via via3 $x_vdd $track(VDD)

gds write build/nyash_core.gds
quit -noprompt
