# ----------------------------------------------------------------------------
# nyash_amp.tcl : layout of the mirror load and output stage
# ----------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes
# Total width and length in um, as in the schematic
set mirror   {w 140  l 1 nf 14}
set load     {w 280  l 1 nf 14}
set second   {w 1150 l 1 nf 100}
set current  {w 270  l 1 nf 30}
set pulldown {w 1    l 0.5 nf 1}
set bleeder  {w 2.85 l 38 m 7}
set zero     {w 1.41 l 0.9}
set miller   {w 38   l 38}

# The kit's generator stops a MIM at 30 um a side unless told otherwise.
# CC is 38 um, under the 40 um of capm.6.
set miller_limit 38

# ---------------------------------------------------------------- floorplan
# The core lies to the left: DA, DB, NB and VOUT end on the left edge, PL
# and PD on the bottom edge, VSS runs up the left edge and VDD along the
# bottom.
set x_edge      0.0
set x_spine     0.2
set x_ring      1.0
set track_pitch 0.9
set row_gap     1.2

# ---------------------------------------------------------------- helpers
source [file join [file dirname [info script]] common.tcl]

# Ring side centre of a generator MOS with long fingers
proc ring_x {fingers length} { return [expr {$fingers / 2.0 * [finger_pitch $length] + 0.57}] }

# ============================================================================
load nyash_amp
drc off
snap internal

# ---------------------------------------------------------------- rows
# Heights from the generators. With gate pads on one side only, the ring
# sits w/2 + 0.63 (NMOS) or w/2 + 0.655 (PMOS) from the cell centre, and
# the pads w/2 + 0.12 or w/2 + 0.14 on the pad side.
lassign [fingers $mirror] m_fingers m_length m_width
lassign [fingers $load]   b_fingers b_length b_width
lassign [fingers $second] o_fingers o_length o_width
lassign [fingers $current] l_fingers l_length l_width
set m_half [expr {$m_fingers / 2}]
set b_half [expr {$b_fingers / 2}]
if {$m_half != $b_half || $m_length != $b_length} {
    error "mirror and load halves must share one column pitch"
}

set o_ring [expr {$o_width / 2.0 + 0.63}]
set m_ring [expr {$m_width / 2.0 + 0.63}]
set b_ring [expr {$b_width / 2.0 + 0.63}]
set l_ring [expr {$l_width / 2.0 + 0.655}]

set y_second 0.0
set y_mirror [expr {$y_second + $o_ring + 0.085 + 1.03 + $m_ring + 0.085}]
set y_da     [expr {$y_mirror + $m_ring + $row_gap}]
set y_db     [expr {$y_da + $track_pitch}]
set y_nb     [expr {$y_db + $track_pitch}]
set y_load   [expr {$y_nb + $row_gap + $b_ring}]
set y_sa     [expr {$y_load + $b_ring + $row_gap}]
set y_sb     [expr {$y_sa + $track_pitch}]

lassign [dict values $bleeder] r_width r_length r_units
set bleed_pitch [expr {$r_width + 0.48}]
set bleed_ring  [expr {$r_length / 2.0 + 2.645}]
set y_bleed [expr {$y_second + $o_ring + 0.085 + 1.03 + $bleed_ring + 0.085}]

# ---------------------------------------------------------------- mirror and loads
# Each device is split into halves, A1 B1 B2 A2, so that both share one
# centroid; the mirror half of a column sits below its load half. Rings
# abut, and a two-finger dummy closes each row.
set m_pitch  [expr {2.0 * [ring_x $m_half $m_length]}]
set d_half   [ring_x 2 $m_length]
set x_dummy  [expr {$x_ring + $d_half}]
set x_col0   [expr {$x_dummy + $d_half + $m_pitch / 2.0}]
set x_dummy2 [expr {$x_col0 + 3 * $m_pitch + $m_pitch / 2.0 + $d_half}]
set x_input  [expr {$x_dummy2 + $d_half}]

set m_unit [list w $m_width l $m_length nf $m_half guard 1 botc 0]
set b_unit [list w $b_width l $b_length nf $b_half guard 1 topc 0]
set m_pad  [expr {$y_mirror + $m_width / 2.0 + 0.12}]
set b_pad  [expr {$y_load - $b_width / 2.0 - 0.12}]

foreach net {DA DB NB SA SB} { set reach($net) {} }
foreach net {DA DB NB SA SB} y [list $y_da $y_db $y_nb $y_sa $y_sb] { set track($net) $y }

proc drop {net x y} {
    global track reach
    vwire metal2 $x $y $track($net) 0.32
    via via2 $x $track($net)
    lappend reach($net) $x
}

# Drains on odd strips, sources on even; column taps at strip 3 (drains),
# strip 4 (load sources) and gate 4 (gates).
foreach side {A B B A} index {1 1 2 2} column {0 1 2 3} {
    set x [expr {$x_col0 + $column * $m_pitch}]
    set drain [expr {$side eq "A" ? "DA" : "DB"}]
    place MM$side$index nfet_01v8_lvt $x $y_mirror "" {*}$m_unit
    place MB$side$index nfet_01v8     $x $y_load   "" {*}$b_unit

    strap $x 1 [expr {$y_mirror + 2.0}] $m_half $m_length [strips $m_half 1]
    strap $x 1 [expr {$y_mirror - 2.5}] $m_half $m_length [strips $m_half 0]
    strap $x 1 [expr {$y_load - 6.0}]   $b_half $b_length [strips $b_half 1]
    strap $x 1 [expr {$y_load + 6.0}]   $b_half $b_length [strips $b_half 0]

    # mirror and load drains on one column, onto the track
    set x_drain [expr {$x + [strip_x $m_half $m_length 3]}]
    vwire metal2 $x_drain [expr {$y_mirror + 2.0}] [expr {$y_load - 6.0}] 0.32
    via via2 $x_drain $track($drain)
    lappend reach($drain) $x_drain

    # gate taps: DA for the mirror, NB for the loads
    set x_gate [expr {$x + [gate_x $m_half $m_length 4]}]
    via via1 $x_gate $m_pad
    drop DA $x_gate $m_pad
    via via1 $x_gate $b_pad
    drop NB $x_gate $b_pad

    # load source up to its bleeder track
    set x_bleed_tap [expr {$x + [strip_x $b_half $b_length 4]}]
    drop S$side $x_bleed_tap [expr {$y_load + 6.0}]

    # mirror source down to the ring
    foreach strip {0 6} {
        set x_tie [expr {$x + [strip_x $m_half $m_length $strip]}]
        vwire metal2 $x_tie [expr {$y_mirror - 2.5}] [expr {$y_mirror - $m_ring}] 0.32
        via via1 $x_tie [expr {$y_mirror - $m_ring}]
    }
}

# one gate bar for each row across the four halves
set gate_span [list [expr {$x_col0 + [gate_x $m_half $m_length 0]}] \
                    [expr {$x_col0 + 3 * $m_pitch + [gate_x $m_half $m_length [expr {$m_half - 1}]]}]]
set gate_bar_half [expr {($m_length - 0.04) / 2.0}]
hwire metal1 $m_pad [expr {[lindex $gate_span 0] - $gate_bar_half}] [expr {[lindex $gate_span 1] + $gate_bar_half}] 0.23
hwire metal1 $b_pad [expr {[lindex $gate_span 0] - $gate_bar_half}] [expr {[lindex $gate_span 1] + $gate_bar_half}] 0.23

# Row dummies: strips to the bottom ring, gates to the ring on the pad side
foreach x [list $x_dummy $x_dummy2] suffix {L R} {
    place MMD$suffix nfet_01v8_lvt $x $y_mirror "" w $m_width l $m_length nf 2 guard 1 botc 0
    place MBD$suffix nfet_01v8     $x $y_load   "" w $b_width l $b_length nf 2 guard 1 topc 0
    foreach y [list $y_mirror $y_load] pad [list $m_pad $b_pad] ring [list $m_ring $b_ring] sign {1 -1} {
        strap $x 1 $y 2 $m_length {0 1 2}
        vwire metal2 $x $y [expr {$y - $ring}] 0.32
        via via1 $x [expr {$y - $ring}]
        long_gate_bar $x $pad 2 $m_length
        foreach gate {0 1} {
            set x_gate [expr {$x + [gate_x 2 $m_length $gate]}]
            vwire metal1 $x_gate $pad [expr {$y + $sign * $ring}] 0.23
        }
    }
}

# Ring rails of both rows
foreach y [list $y_mirror $y_load] ring [list $m_ring $b_ring] {
    foreach sign {1 -1} {
        ring_tie $x_ring $x_input [expr {$y + $sign * $ring}]
        hwire metal1 [expr {$y + $sign * $ring}] $x_spine [expr {$x_ring + 0.2}] 0.23
    }
}

# ---------------------------------------------------------------- bleeder resistors
# One generator array of 16 bodies beside the input section: a dummy at
# each end, RBA and RBB between in pairs. SA and SB are taken from the top
# ends, and the bottom ends go to VSS on the ring rail, in line with the
# mirror's.
set bleed_order {D A B B A A B B A A B B A A B D}
set bleed_count [llength $bleed_order]
set bleed_half  [expr {$bleed_count / 2.0 * $bleed_pitch + 0.325}]
set x_bleed     [expr {$x_input + 1.0 + $bleed_half}]
set x_bleed_end [expr {$x_bleed + $bleed_half}]
set bleed_pad   [expr {$r_length / 2.0 + 1.0}]
foreach kind {A B} {
    if {[llength [lsearch -all $bleed_order $kind]] != $r_units} {
        error "the bleeder order must hold $r_units units of RB$kind"
    }
}
place RB res_high_po_2p85 $x_bleed $y_bleed "" w $r_width l $r_length nx $bleed_count guard 1

foreach kind $bleed_order index [lsearch -all $bleed_order *] {
    set x [expr {$x_bleed + ($index - ($bleed_count - 1) / 2.0) * $bleed_pitch}]
    vwire metal1 $x [expr {$y_bleed - $bleed_pad}] [expr {$y_bleed - $bleed_ring}] 0.5
    if {$kind eq "D"} {
        vwire metal1 $x [expr {$y_bleed + $bleed_pad}] [expr {$y_bleed + $bleed_ring}] 0.5
    } else {
        via via1 $x [expr {$y_bleed + $bleed_pad}]
        drop S$kind $x [expr {$y_bleed + $bleed_pad}]
    }
}
foreach sign {1 -1} {
    ring_tie [expr {$x_bleed - $bleed_half}] $x_bleed_end [expr {$y_bleed + $sign * $bleed_ring}]
}
vwire metal1 $x_bleed_end [expr {$y_bleed - $bleed_ring}] [expr {$y_bleed + $bleed_ring}] 0.23
hwire metal1 [expr {$y_bleed - $bleed_ring}] [expr {$x_input - 0.2}] [expr {$x_bleed - $bleed_half + 0.2}] 0.23

# ---------------------------------------------------------------- second stage
# MO runs under the input section, the bleeders and RZ. Its sources strap
# above its drains, so that VSS lies between the DB gate bar and the VOUT
# strap.
set x_second [expr {$x_ring + [ring_x $o_fingers $o_length]}]
set o_pad    [expr {$y_second + $o_width / 2.0 + 0.12}]
set y_vout   [expr {$y_second - 3.0}]
set y_vss    [expr {$y_second + 2.5}]
place MO nfet_01v8_lvt $x_second $y_second "" w $o_width l $o_length nf $o_fingers guard 1 botc 0
strap $x_second 1 $y_vout $o_fingers $o_length [strips $o_fingers 1]
strap $x_second 1 $y_vss  $o_fingers $o_length [strips $o_fingers 0]
long_gate_bar $x_second $o_pad $o_fingers $o_length
foreach strip [list 0 [expr {$o_fingers / 2}] $o_fingers] {
    set x [expr {$x_second + [strip_x $o_fingers $o_length $strip]}]
    vwire metal2 $x $y_vss [expr {$y_second + $o_ring}] 0.32
    via via1 $x [expr {$y_second + $o_ring}]
}
set x_second_end [expr {$x_second + [ring_x $o_fingers $o_length]}]
foreach sign {1 -1} {
    ring_tie $x_ring $x_second_end [expr {$y_second + $sign * $o_ring}]
}
hwire metal1 [expr {$y_second + $o_ring}] $x_spine [expr {$x_ring + 0.2}] 0.23
hwire metal1 [expr {$y_second - $o_ring}] $x_spine [expr {$x_ring + 0.2}] 0.23
vwire metal1 $x_spine [expr {$y_second - $o_ring}] [expr {$y_load + $b_ring}] 0.4

# ---------------------------------------------------------------- DB, RZ and CC
# DB leaves the input section on its track over the bleeders, drops onto
# the MO gate bar at the first gate past them and goes on to RZ. RZ's other
# end rises to the top plate of CC.
set drop_gate [expr {int(ceil(($x_bleed_end + 2.0 - $x_second) / [finger_pitch $o_length] + $o_fingers / 2.0 - 0.5))}]
set x_drop [expr {$x_second + [gate_x $o_fingers $o_length $drop_gate]}]
lappend reach(DB) $x_drop
vwire metal3 $x_drop $o_pad $y_db 0.4
stack $x_drop $o_pad {via1 via2}

lassign [dict values $zero] z_width z_length
set x_zero [expr {$x_drop + 3.0}]
set z_ring [expr {$z_length / 2.0 + 2.645}]
set z_pad  [expr {$z_length / 2.0 + 1.0}]
set y_zero [expr {$y_second + $o_ring + 0.085 + 0.75 + $z_ring + 0.085}]
place RZ res_high_po_1p41 $x_zero $y_zero "" w $z_width l $z_length guard 1
hwire metal3 [expr {$y_zero - $z_pad}] $x_drop $x_zero 0.4
stack $x_zero [expr {$y_zero - $z_pad}] {via1 via2}
stack $x_zero [expr {$y_zero + $z_pad}] {via1 via2 via3}
ring_tie [expr {$x_zero - 1.27}] [expr {$x_zero + 1.27}] [expr {$y_zero - $z_ring}]
vwire metal1 $x_zero [expr {$y_zero - $z_ring}] [expr {$y_second + $o_ring}] 0.23

lassign [dict values $miller] c_width c_length
set x_miller [expr {$x_zero + 1.48 + 1.0 + 19.93}]
set y_miller [expr {$y_second + $o_ring + 0.085 + 1.3 + 19.2}]
place CC cap_mim_m3_1 $x_miller $y_miller "" w $c_width l $c_length wmax $miller_limit lmax $miller_limit
hwire metal4 [expr {$y_zero + $z_pad}] $x_zero [expr {$x_miller - 18.5}] 0.8
label_net CZ metal4 [expr {$x_miller - 19.0}] [expr {$y_zero + $z_pad}]

# ---------------------------------------------------------------- current source
# ML below MO, under CC; one metal3 column carries VOUT from the ML drains
# through the MO drain strap to the bottom plate of CC.
set x_current [expr {$x_miller}]
set y_current [expr {$y_second - $o_ring - 0.085 - 1.5 - $l_ring - 0.265}]
set l_pad    [expr {$y_current - $l_width / 2.0 - 0.14}]
place ML pfet_01v8_lvt $x_current $y_current "" w $l_width l $l_length nf $l_fingers guard 1 topc 0
strap $x_current 1 [expr {$y_current + 2.0}] $l_fingers $l_length [strips $l_fingers 1]
strap $x_current 1 [expr {$y_current - 2.0}] $l_fingers $l_length [strips $l_fingers 0]
long_gate_bar $x_current $l_pad $l_fingers $l_length
foreach strip [list 0 $l_fingers] {
    set x [expr {$x_current + [strip_x $l_fingers $l_length $strip]}]
    vwire metal2 $x [expr {$y_current - 2.0}] [expr {$y_current - $l_ring}] 0.32
    via via1 $x [expr {$y_current - $l_ring}]
}
set l_ring_x [ring_x $l_fingers $l_length]
ring_tie [expr {$x_current - $l_ring_x}] [expr {$x_current + $l_ring_x}] [expr {$y_current - $l_ring}]

set y_bottom [expr {$y_current - $l_ring - 1.0}]
hwire metal1 [expr {$y_current - $l_ring}] $x_edge [expr {$x_current - $l_ring_x + 0.2}] 0.23
set x_pl [expr {$x_current + [gate_x $l_fingers $l_length [expr {$l_fingers / 2 - 1}]]}]
via via1 $x_pl $l_pad
vwire metal2 $x_pl $l_pad $y_bottom 0.32

hwire metal2 $y_vout [expr {$x_second + [strip_x $o_fingers $o_length [expr {$o_fingers - 1}]]}] $x_current 0.32
foreach y [list [expr {$y_current + 2.0}] $y_vout] { via via2 $x_current $y }
vwire metal3 $x_current [expr {$y_current + 2.0}] [expr {$y_miller - 19.0}] 0.6

# ---------------------------------------------------------------- power-down device
# Drain up onto the MO drain strap, source up onto the MO ring rail, gate
# pad below the diffusion.
lassign [fingers $pulldown] p_fingers p_length p_width
set x_pulldown [expr {$x_drop}]
set y_pulldown [expr {$y_second - $o_ring - 0.085 - 0.6 - 1.215}]
place MPDO nfet_01v8 $x_pulldown $y_pulldown "" w $p_width l $p_length nf $p_fingers guard 1 topc 0
set p_center [expr {$y_pulldown + 0.155}]
set x_p_drain [expr {$x_pulldown + [strip_x 1 $p_length 1]}]
via via1 $x_p_drain $p_center
vwire metal2 $x_p_drain $p_center $y_vout 0.32
vwire metal1 [expr {$x_pulldown + [strip_x 1 $p_length 0]}] $p_center [expr {$y_second - $o_ring}] 0.23
ring_tie [expr {$x_pulldown - 0.965}] [expr {$x_pulldown + 0.965}] [expr {$y_pulldown + 1.13}]
set p_gate [expr {$y_pulldown - 0.72}]
via via1 $x_pulldown $p_gate
vwire metal2 $x_pulldown $p_gate $y_bottom 0.32

# ---------------------------------------------------------------- tracks and ports
foreach net {DA DB NB} { lappend reach($net) $x_edge }
foreach net {DA DB NB SA SB} {
    hwire metal3 $track($net) {*}[span $reach($net)] 0.4
}
hwire metal2 $y_vout $x_edge [expr {$x_second + [strip_x $o_fingers $o_length 1]}] 0.32

foreach net {DA DB NB} { label_net $net metal3 [expr {$x_edge + 0.2}] $track($net) }
foreach net {SA SB} { label_net $net metal3 [lindex [span $reach($net)] 1] $track($net) }
label_net VOUT metal2 [expr {$x_edge + 0.2}] $y_vout
label_net VSS  metal1 $x_spine [expr {$y_second + $o_ring + 0.5}]
label_net VDD  metal1 [expr {$x_edge + 0.2}] [expr {$y_current - $l_ring}]
label_net PL   metal2 $x_pl $y_bottom
label_net PD   metal2 $x_pulldown $y_bottom

gds write build/nyash_amp.gds
quit -noprompt
