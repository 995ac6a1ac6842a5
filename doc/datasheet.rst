.. ---------------------------------------------------------------------------
.. datasheet.rst : Nyash track-and-hold macro datasheet
.. ---------------------------------------------------------------------------

==============================================
Nyash track-and-hold macro, SKY130, 1.8 V
==============================================

1. Description
==============

Nyash is a track-and-hold hard macro for the front end of a 10-bit, 10 MS/s
converter. It samples a single-ended input of 0.25 to 0.65 V and holds it
on a 2 pF load. A transmission-gate switch S1 charges the hold capacitor
CH1 in track. An equal capacitor CH2 is reset to the mid-scale reference
VREF through a matched switch S2, and an always-off replica switch S3 from
VIN couples the same hold-mode feedthrough onto CH2. A
differential-difference amplifier forms VOUT = VTRIM + V(H1) - V(H2), so
feedthrough, droop and the mid-scale pedestal are common to both hold
nodes and cancel. The output offset is trimmed by a 6-bit resistor-string
DAC that sets VTRIM from pins, in the voltage domain, so the correction does
not depend on the amplifier's transconductance. The pin PD powers the macro
down to its leakage, with VOUT at VSS, and the macro wakes within 1 us.

.. code-block:: text

    VIN ──┬──[S1]──┬── H1 ───────────┐
          │       CH1                 │ + pair 1
          └──[S3, off]──┐             │
    VREF ─────[S2]──────┴── H2 ───────┤ - pair 1
                       CH2            │        ┌── mirror, bleeders ── 2nd stage ──┬── VOUT
    TRIM[5:0] ──[R-string DAC]── VTRIM ────────┤ + pair 2                         │   2 pF
    TRIM_LO, TRIM_HI                           │ - pair 2 ◄─────────────────────────┘
    CLK ──[non-overlap driver]── TRK, TRK_B, HOLD
    IBIAS, VREF ──[bias]── PB, PL, NB
    PD ──► bias, amplifier and driver

The two input pairs (pfet_01v8_lvt, 160/1 um) have split tails with a
res_high_po resistor of about 1 kohm between their sources, which keeps
their transconductance flat over the 0.2 V that they take without a DC drop.
Degenerated NMOS bleeders (seven 40/1 units over 4.4 kohm each) carry 350 of
the 410 uA on each mirror node, so the mirror's mismatch current and the
noise of the loads are small. The mirror (140/1) and the second stage, an
NMOS common-source device (1150/1), run at about 0.5 uA/um, which keeps the
mirror node low and away from the input devices' triode edge at the bottom
of the range. The second stage has Miller compensation (2.9 pF) and a
nulling resistor (about 0.49 kohm). The tail bias reference sees the
tails' drain voltage through a replica input device gated by VREF, so the
tail current keeps its ratio to the bleeders, and DB stays within 5 mV of
DA, at every corner. The bias lines that feed the bleeders (NB) and the
output source (PL) are filtered, because each is copied 3.5 to 6 times into
the signal path. Every block is drawn in Magic (section 9): the sampling
core (switches, capacitors, charge-cancelling dummies, pairs, tails and
degeneration) in common centroid, and the amplifier, bias cell, switch
driver and trim DAC with their matched devices interleaved.

2. Pins
=======

The macro has the following pins. VIN and VREF must see equal source
impedances, because S1 and S2 split their channel charge according to
them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 22 50

   * - Pin
     - Type
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - VIN
     - analog in
     - 0.25 to 0.65 V
     - signal input, 100 ohm source
   * - VREF
     - analog in
     - 0.45 V
     - mid-scale reset level of CH2 and gate of the tail bias replica, 100 ohm source
   * - TRIM_LO, TRIM_HI
     - analog in
     - 0.43 V, 0.47 V
     - ends of the trim string, 100 ohm source each
   * - IBIAS
     - analog in
     - 10 uA out of the pin
     - bias reference
   * - CLK
     - digital in
     - 0 / VDD
     - high tracks, the falling edge samples
   * - TRIM5 to TRIM0
     - digital in
     - 0 / VDD, static
     - trim code, 32 is mid-scale
   * - VOUT
     - analog out
     - 0.23 to 0.67 V
     - held output, 2 pF load
   * - HOLD
     - digital out
     - 0 / VDD
     - high while the sample is held
   * - PD
     - digital in
     - 0 / VDD
     - high powers the macro down (section 5.2), 1 kohm source

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions below. The corners of
sign-off combine them as listed in section 4.1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply VDD
     - 1.62 to 1.98 V
     -
   * - Temperature
     - 0 to 105 C
     -
   * - Sample rate
     - 10 MS/s
     - 50 % duty cycle
   * - Output load
     - 2 pF
     -
   * - Input source impedance
     - 100 ohm
     - equal on VIN, VREF, TRIM_LO and TRIM_HI
   * - Clock edges
     - 200 ps
     - through 100 ohm
   * - PD
     - low
     - high only in power-down (section 5.2)
   * - IBIAS
     - 10 uA
     - on in both modes

4. Electrical characteristics
=============================

4.1 Runs and views
------------------

Each figure below names the run that made it and its view. "Extracted"
is the macro with all five drawn blocks extracted by Magic (capacitance
only; parallel fingers and resistor bodies merged, and the trim DAC's
couplings under 1 fF split to VSS) and joined by the SPICE top level, so
the wiring between the blocks is not yet included. "Block alone" is a
block's own configuration on Magic's extraction with every finger. "Model"
is the Python model of section 7, whose parameters come from block runs on
the same extracted macro at the same corner. Runs M, P, X and R were made
on earlier views and not rerun with every block extracted: M at fs_hot and
ff_hot and X on commit cd2f29e, with the circuit as built, the core
extracted and the other blocks as schematics; P, R and M at tt on the
design before the power-down devices were added (commit 99a2145). The runs
are these.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Conditions
   * - S
     - ``make signoff`` (``signoff run`` of every configuration in
       ``signoff/``) in CI's ``.ci/run``, fresh clone of commit 0cbb98c
     - tt (1.8 V, 27 C); ss_cold (1.62 V, 0 C); ss_hot (1.62 V, 105 C);
       ff_hot (1.98 V, 105 C); fs_hot (1.62 V, 105 C); res and cap high
       at ss, low at ff and fs
   * - M
     - ``make thd-mismatch`` (one corner: ``make thd-mismatch-fs_hot``)
     - 30 mismatch samples at tt, fs_hot and ff_hot
   * - P
     - ``make mismatch-split``
     - static closed-loop transfer in track at fs_hot, 16 mismatch samples,
       mismatch in one device group at a time
   * - X
     - ``make crossings``
     - ss 1.62 V 0 C res and cap low; ff 1.62 V 105 C res and cap high;
       sf 1.62 V 105 C; fs 1.98 V 0 C; fs 1.98 V 105 C
   * - R
     - ``make model-records``
     - the model bench at the five corners of S, with transistor
       feedthrough from 1 to 20 MHz

4.2 Main figures
----------------

The table gives each row of the specification and the project's own rows,
with the typical figure at tt and the worst over the corners of run S.
Noise figures are estimates from ``.noise``, because ngspice has no
periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 30 12 13 17 12 8 8

   * - Parameter
     - Limit
     - Typical
     - Worst (corner)
     - View
     - Run
     - Status
   * - Held error over the input range, 40 ns into hold
     - 15 mV
     - 2.97 mV
     - 4.53 mV (ff_hot)
     - extracted
     - S
     - met
   * - Hold feedthrough, 5 MHz full scale, sample held at mid-scale
     - -60 dB
     - -90.5 dB
     - -87.8 dB (fs_hot)
     - extracted
     - S
     - met
   * - Hold feedthrough, stretch goal, sample held at mid-scale
     - -70 dB
     - -90.5 dB
     - -87.8 dB (fs_hot)
     - extracted
     - S
     - met
   * - Hold feedthrough, cancellation target (own), sample held at mid-scale
     - -80 dB
     - -90.5 dB
     - -87.8 dB (fs_hot)
     - extracted
     - S
     - met
   * - Held-sample THD, 4.84 MHz full scale
     - -60 dBc
     - -69.8 dBc
     - -62.4 dBc (ss_hot)
     - extracted
     - S
     - met
   * - Held-sample THD, 8 mismatch samples at tt and fs_hot (own)
     - -60 dBc
     - -69.8 to -66.7 dBc
     - -61.5 dBc (fs_hot)
     - extracted
     - S
     - met
   * - Held-sample THD, 30 mismatch samples at fs_hot
     - -60 dBc
     -
     - -59.7 dBc (fs_hot, 1 of 30)
     - earlier view
     - M
     - missed
   * - Settling 40 ns after hold, late full-scale step
     - 0.25 mV
     - 0.002 mV
     - 0.042 mV (ss_hot)
     - extracted
     - S
     - met
   * - VTRIM deviation at the read (own)
     - 0.05 mV
     - 0.004 mV
     - 0.027 mV (ss_hot)
     - extracted
     - S
     - met
   * - Offset before trim, mean +/- 3 sigma, 30 samples
     - +/-15 mV
     - -7.36 to 3.25 mV
     -
     - extracted
     - S
     - met
   * - Offset after trim, 1.62 to 1.98 V and 0 to 105 C, 20 samples
     - 1.5 mV
     - 0.908 mV worst
     -
     - extracted
     - S
     - met
   * - Phase margin in track, 2 pF
     - 60 deg
     - 74.4 deg
     - 64.7 deg (fs_hot)
     - extracted
     - S
     - met
   * - Phase margin in hold, 2 pF
     - 60 deg
     - 75.3 deg
     - 66.7 deg (ff_hot)
     - extracted
     - S
     - met
   * - Power at 10 MS/s
     - 3.6 mW
     - 3.21 mW
     -
     - extracted
     - S
     - met
   * - kT/C noise of both samples at 105 C (estimate)
     - 100 uV
     - 78.5 uV
     - 83.0 uV (fs_hot)
     - extracted
     - S
     - met
   * - Output noise in hold, 100 kHz to 10 GHz (own, estimate)
     - 250 uV
     - 204 uV
     - 229 uV (ff_hot)
     - extracted
     - S
     - met
   * - Power-down supply current, IBIAS not counted (own)
     - 1 uA at tt, 5 uA
     - 0.019 uA
     - 2.05 uA (fs_hot)
     - extracted
     - S
     - met
   * - Wake time, PD fall to a settled sample (own)
     - 1 us
     - 0.12 us
     - 0.22 us (ss_cold)
     - extracted
     - S
     - met
   * - Core hold coupling, H1 - H2 per VIN (own), sample held at mid-scale
     - -60 dB
     - -90.5 dB
     - -88.0 dB (fs_hot)
     - block alone
     - S
     - met
   * - Model against transistor feedthrough, sample held at mid-scale
     - 2 dB
     - 0.295 dB
     - 0.802 dB (ss_cold)
     - model
     - S
     - met
   * - Model feedthrough, cancellation target (own), sample held at mid-scale
     - -80 dB
     - -90.8 dB
     - -88.2 dB (fs_hot)
     - model
     - S
     - met
   * - Model SNDR, 4.84 MHz full scale, stretch goal
     - 58 dB
     - 56.4 dB
     - 54.8 dB (fs_hot)
     - model
     - S
     - missed

The feedthrough and hold coupling rows are for a sample held at mid-scale
(0.45 V). A sample held toward either end of the input range couples more,
and held at 0.25 V at ff_hot it fails the own -80 dB cancellation target,
while the -60 dB limit and the -70 dB stretch goal still hold.

The output noise is split by ``benches/hold_noise.sp`` into the groups of
the budget. At tt in run S the input devices, tails and degeneration give
107 uV, the loads at DA and DB 96 uV, the second stage with its
compensation 126 uV, the bias lines 63 uV and the trim DAC 31 uV. The
model's SNDR is set by that noise, the kT/C noise and the distortion, and
stays about 2 dB short of the 58 dB stretch goal (section 7.2). Run X, on
the earlier view with the core alone extracted, met every row above at the
crossings, with the worst THD -63.8 dBc at ss with res and cap low,
settling 0.029 mV at sf, phase margin 66.0 deg at ss with res and cap low,
a VTRIM deviation of 0.017 mV, a power-down current of 2.24 uA at fs with
1.98 V and 105 C, a wake time of 0.22 us and a core coupling of -88.2 dB;
it was not rerun with every block extracted. The 30-sample THD row comes
from run M on that earlier view as well (section 4.4).

4.3 Own rows of the switch driver and DAC, and the block rows
--------------------------------------------------------------

The driver and DAC rows below hold the timing and trim assumptions of the
other figures at every corner of run S, on the extracted macro. The
driver's drawn delay chains carry about 2.9 fF a node, which lengthens the
hold gaps from 1.70 and 1.93 ns (schematic driver) to 2.44 and 2.89 ns at
the fast cold crossing.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Parameter
     - Limit
     - Worst
     - Corner
   * - HOLD rise after the TRK fall
     - 0.5 ns min
     - 2.44 ns
     - ff_hot at 0 C
   * - TRK rise after the HOLD fall
     - 0.5 ns min
     - 2.89 ns
     - ff_hot at 0 C
   * - TRK fall, 10 to 90 %, at S1 and S2
     - 50 ps
     - 29.3 ps
     - ss_hot
   * - TRK to TRK_B crossing
     - 50 ps
     - 12.0 ps
     - ss_cold
   * - DAC time constant
     - 6 ns
     - 5.30 ns
     - ss_hot
   * - Switch-driver supply current
     - 50 uA
     - 21.0 uA
     - ff_hot

Each drawn block has one row of its own, judged in its own configuration
on Magic's extraction with every finger, with a bench that loads it as the
macro does (run S). The amplifier closes the follower loop with kit devices
the size of the core's pairs and tails, the bias cell drives the core's
tails, the bleeders and the output source, the driver drives the switch
gates, and the DAC steps through its 64 codes.

.. list-table::
   :header-rows: 1
   :widths: 36 10 9 9 9 9 9 9

   * - Block row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
     - Unit
   * - Amplifier loop phase margin, follower with the core's pairs, 2 pF
     - 60 min
     - 74.5
     - 80.4
     - 77.2
     - 66.2
     - 65.0
     - deg
   * - Bias lines PB, NB, PL within 1 mV after PD falls
     - 500 max
     - 308
     - 312
     - 362
     - 323
     - 323
     - ns
   * - Driver TRK fall at the switch gates, 10 to 90 %
     - 50 max
     - 33.0
     - 35.9
     - 37.6
     - 34.4
     - 37.9
     - ps
   * - DAC error against the line through its pins, 64 codes
     - 0.25 max
     - 0.0007
     - 0.0007
     - 0.0076
     - 0.0057
     - 0.0057
     - LSB
   * - Core hold coupling, H1 - H2 per VIN, sample held at mid-scale
     - -60 max
     - -90.5
     - -91.5
     - -91.5
     - -89.9
     - -88.0
     - dB

The driver alone reads a slower TRK fall than the macro's function bench
(33.0 against 22.2 ps at tt). Its bench loads each output with kit devices
the size of the switch gates and an estimated 30 fF for the route to the
core, which is not drawn yet.

4.4 Distortion with mismatch
----------------------------

The held-sample THD with mismatch is set by a second harmonic that the
amplifier's mismatch current adds to the front end's. The table gives, per
corner, the THD without mismatch and of the held difference H1 - H2 (run
S), the 30 mismatch samples of run M and DB - DA at a mid-scale input in
track (run S, function bench). Run M was made on an earlier view, with
the core alone extracted, and was not rerun with every block extracted;
one of its 30 samples at fs_hot misses the limit. The 8-sample row
``thd_mismatch`` of run S gives -69.8 to -66.7 dBc at tt and -63.7 to
-61.5 dBc at fs_hot.

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 30 12 12

   * - Corner
     - THD (S)
     - H1 - H2 (S)
     - 30 samples (M), worst / sigma
     - Over -60 dBc
     - DB - DA (S)
   * - tt
     - -69.8 dBc
     - -70.4 dBc
     - -69.7 to -64.5 dBc / 1.43 dB (before power-down)
     - 0 of 30
     - -0.85 mV
   * - ss_cold
     - -63.7 dBc
     - -63.4 dBc
     - not run
     -
     - +1.11 mV
   * - ss_hot
     - -62.4 dBc
     - -62.6 dBc
     - not run
     -
     - -2.43 mV
   * - ff_hot
     - -65.7 dBc
     - -66.2 dBc
     - -70.7 to -61.0 dBc / 2.39 dB
     - 0 of 30
     - -3.76 mV
   * - fs_hot
     - -63.1 dBc
     - -63.6 dBc
     - -63.8 to -59.7 dBc / 0.88 dB
     - 1 of 30
     - -1.02 mV

In run M sample 16 is the worst at fs_hot and ff_hot: -59.75 dBc at
fs_hot, against -61.19 dBc before the power-down devices were added. The
kit draws each device's mismatch in netlist order, so the extracted blocks
give every sample new draws as well. Those devices shift
the kit's mismatch draws of the bias cell and the blocks after it, and
outside CI, at fs_hot with the same seeds, sample 16 gives -59.91 dBc
without the bias cell's copy switches and -60.87 dBc without them and
without the VOUT pull-down, which restores the old draws of the bias cell.
About 0.9 dB of the change is a new draw of the bias cell and about 0.3 dB
the rest of the change (``doc/failures.rst`` 7.4).

Before the amplifier and bias were changed for it, 16 samples at fs_hot
gave -63.0 to -58.4 dBc (sigma 1.43 dB) with 2 over the limit, and DB - DA
ran from -12.1 mV (ff_hot) to +9.3 mV (ss_cold). Run P splits the static
second harmonic of a full-scale sine at fs_hot by device group: sigma
46.0 uV over the 16 samples, of which the mirror gives 45.3 uV, the bias
cell 21.1 uV, the bleeders 12.8 (transistors) and 11.4 uV (resistors), the
input devices 8.1 uV, the tails 7.4 uV and the degeneration resistors
5.3 uV. The sign-off library draws local mismatch for the res_high_po
resistors (2.06 % um over the root of the body area, 6.3 % um^0.5 over the
root of each head's width) and the MIM capacitors (0.47 % um), so every
mismatch sample above, the offset samples of section 6 included, already
holds it, and run P gives its share. At the crossings of run X, DB - DA is
-4.2 mV at fs 1.98 V 105 C, -3.4 mV at sf_hot, -3.0 mV at ff_hot_hi,
-1.1 mV at fs_cold and +0.5 mV at ss_cold_lo; the 3 mV aim is missed by up
to 1.3 mV at ff_hot, fs 1.98 V 105 C and sf_hot, where it was traded
against the second harmonic at fs_hot (``doc/failures.rst`` 6.5).

4.5 Power-down
--------------

The table gives the power-down figures of run S at every corner, from
``benches/powerdown.sp`` (section 5.2). The supply current is the current
from VDD less the IBIAS pin current, averaged over two clock periods from
1.05 us after PD rises, with CLK still running. VOUT is its mean over the
same time, and the first error is that of the first sample after PD falls.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Supply current
     - VOUT
     - Wake time
     - First error
   * - tt
     - 0.019 uA
     - 0.003 mV
     - 0.12 us
     - 0.03 mV
   * - ss_cold
     - 0.019 uA
     - 0.000 mV
     - 0.22 us
     - 0.28 mV
   * - ss_hot
     - 0.046 uA
     - 0.10 mV
     - 0.12 us
     - 0.13 mV
   * - ff_hot
     - 0.76 uA
     - 1.8 mV
     - 0.22 us
     - 0.27 mV
   * - fs_hot
     - 2.05 uA
     - 7.0 mV
     - 0.22 us
     - 0.27 mV

At the hot corners almost all of the current is the leakage of the output
source ML (pfet_01v8_lvt, 270/1) into the pull-down on VOUT, which also
sets VOUT there: 2.02 uA at fs_hot in an operating point of the power-down
deck with PD held high, run once outside CI with the core extracted and
the other blocks as schematics. At fs with 1.98 V and 105 C (run X, same
view) the current is 2.24 uA. With every block extracted the first sample
after the wake misses the 0.25 mV band by 0.03 mV at ss_cold, so the wake
time there is the second sample's. The 1 uA limit
holds at tt and the 5 uA limit at every corner. HOLD stays under 30 uV
in power-down at every corner.

5. Timing and modes
===================

5.1 Sampling
------------

CLK runs at 10 MHz with a 50 % duty cycle, so track and hold last 50 ns
each. The driver turns CLK into non-overlapping phases. TRK and TRK_B close
S1 and S2, and HOLD tells the converter that the sample is held.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Time
     - Note
   * - CLK falls, S1 and S2 open
     - 0
     - sampling instant
   * - HOLD rises
     - 0.5 ns min after TRK falls
     - section 4.3
   * - VOUT within 0.25 mV of its final value
     - 40 ns
     - the read
   * - CLK rises, HOLD falls
     - 50 ns
     -
   * - TRK rises, track starts
     - 0.5 ns min after HOLD falls
     - section 4.3

5.2 Power-down
--------------

PD high powers the macro down for the processor's sleep states and for
supply-current tests. The table gives the state of each block in the two
modes.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Block
     - Normal (PD low)
     - Power-down (PD high)
   * - Switch driver
     - runs from CLK
     - held static in its hold state whatever CLK does; TRK low, TRK_B
       high, HOLD low
   * - S1, S2
     - closed while TRK is high
     - open
   * - Bias
     - PB, PL and NB at their operating points
     - the copies of the IBIAS current are opened, PB and PL at VDD, NB at
       VSS, so the tails, the bleeders and the output source are off
   * - Amplifier
     - VOUT holds the sample
     - VOUT pulled to VSS
   * - Trim DAC
     - VTRIM set by TRIM5 to TRIM0
     - unchanged; the string runs from TRIM_LO and TRIM_HI, not from VDD
   * - Supply current
     - about 1.8 mA at tt
     - leakage (section 4.5)

IBIAS must stay on in power-down. Its 10 uA then flows from VDD through the
bias reference diode, so the mirrors wake at once, and it is not part of the
power-down current. The bias filter capacitors discharge with their lines,
so every wake starts from the same state whatever the length of sleep. On
their 100 uA branches the lines recover in C times their swing over the
current, at worst (ss_cold) 0.17 us for PB, 68 ns for NB and 48 ns for PL.
These are estimates: the swings and currents come from an operating point
of the power-down deck at ss_cold with PD low (run once outside CI, core
extracted), the capacitances from the gate areas and the MIM sizes.
The hold capacitors keep the sample taken when PD rose, and the first track
phase after PD falls overwrites it. PD adds no device between VIN and the
hold nodes.

The wake time is measured from the PD fall to the read, 40 ns into hold, of
the first sample from which every later sample is within 0.25 mV of the
sample of the same input before power-down. In ``benches/powerdown.sp`` PD
falls 20 ns into a hold phase, so the first sample after it is read 120 ns
later.

6. Offset trim
==============

VTRIM = TRIM_LO + code x (TRIM_HI - TRIM_LO) / 64, about 0.6 mV a code.
Through the 100 ohm reference pins, code 0 gives -20.0 mV and code 63
gives +17.8 mV at the output of a part without mismatch (run of the offset
bench at tt, ``make plots``), which covers the untrimmed offset of section
4.2. The production trim is a binary search over the six bits at 27 C and
1.8 V for the largest code whose offset is at or below zero, followed by a
check of the code above it, and keeps the one of least offset, so the
residual is within half a code. ``make trim`` runs it on the typical part as the
tester would and records the code; the sign-off row runs it on 20
mismatch samples and reads each trimmed part at 1.62 and 1.98 V and at 0
and 105 C.

.. figure:: datasheet_trim.png

   Output offset against trim code at tt (no mismatch), and the trimmed
   offset of the 20 mismatch samples at the four supply and temperature
   extremes. Made by ``doc/datasheet_plots.py`` from run S and the trim
   curve of ``make plots``, extracted.

7. Model
========

7.1 Equations
-------------

The Python model (``nyash/model.py``) writes a held sample as

.. code-block:: text

    x_s   = VIN(t_s - tau(VIN)),          tau = R_on(VIN) C11
    VOUT  = VREF + offset + step (code - 32) + gain (x_s - VREF) + pedestal(x_s)
            + droop t_read + F(f) (VIN(t_read) - VIN(t_s))
            + kT/C noise + output noise
    C v   = c_in VIN                      (charge balance of H1 and H2 in hold)
    F     = A_dm (v1 - v2) + A_cm (v1 + v2) / 2

with the sample taken at the CLK fall t_s and read 40 ns later. The trim
step is the VTRIM change per code. The on resistance and the pedestal are
polynomials in VIN - VREF. C is the 2 x 2
nodal capacitance of the hold nodes in hold, c_in the coupling of VIN onto
H1 and H2, and A_dm and A_cm the amplifier's differential and common-mode
gains to VOUT.

7.2 Parameters
--------------

The model bench (``python3 -m nyash.modelbench``, run S) takes every
parameter from block runs at the corner being signed off: a DC sweep in
track for gain, offset and on resistance, VTRIM at codes 32 and 40 for the
trim step, .ac in track with VIN alone and
with VIN and VREF together for A_dm and A_cm, .ac current probes into each
hold node in hold for C, the hold operating point for the leakage (droop),
nine held levels for the pedestal, and ``.noise`` for the kT/C and output
noise, which are estimates. The coupling c_in is read from the extracted
core, because ngspice's .ac shows a different off-switch coupling from the
one that the transient integrates. The table gives the parameters at each
corner of run S.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - fs_hot
   * - On resistance at mid-scale (ohm)
     - 25.4
     - 32.9
     - 46.5
     - 25.3
     - 44.9
   * - C11, C22 (pF)
     - 2.07, 2.11
     - 2.28, 2.32
     - 2.28, 2.32
     - 1.89, 1.92
     - 1.93, 1.97
   * - VIN onto H1, H2 (fF, extracted)
     - 4.41, 4.42
     - 4.41, 4.42
     - 4.41, 4.42
     - 4.41, 4.42
     - 4.41, 4.42
   * - A_cm at 5 MHz (dB)
     - -61.1
     - -57.8
     - -57.0
     - -53.5
     - -58.4
   * - Pedestal at mid-scale (mV)
     - -0.62
     - -0.63
     - -0.46
     - -1.27
     - -0.26
   * - kT/C noise (uV rms, estimate)
     - 70.2
     - 63.1
     - 74.6
     - 82.9
     - 83.2
   * - Output noise in hold (uV rms, estimate)
     - 212
     - 203
     - 231
     - 239
     - 238
   * - Feedthrough, model / transistors, sample held at mid-scale (dB)
     - -90.8 / -90.5
     - -92.3 / -91.5
     - -92.1 / -91.3
     - -89.8 / -89.6
     - -88.1 / -87.7
   * - THD, model, without noise (dBc)
     - -72.7
     - -63.5
     - -62.4
     - -69.3
     - -64.0
   * - THD, transistors (dBc)
     - -69.4
     - -62.9
     - -62.0
     - -66.5
     - -63.2
   * - SNDR, model (dB)
     - 56.1
     - 55.8
     - 54.7
     - 55.0
     - 54.6

The output noise in hold is about 18 to 21 nV per root hertz up to the loop
bandwidth and falls off above it (section 8). With the kT/C noise it sets
the model's SNDR at 54.6 to 56.1 dB, about 2 dB short of the 58 dB stretch goal,
because the input group alone (devices, split tails and degeneration) gives
about 110 uV at tt, which the tail headroom at ss_cold and the 3.6 mW limit
leave no room to lower. The kT/C noise here is the track-mode estimate at
the corner's own temperature; the kT/C row of section 4.2 is read at 105 C.

7.3 Long records
----------------

``make model-records`` sweeps the model's SNDR and THD over input frequency
(0.5 to 5 MHz) and amplitude (0.02 to 0.2 V) at tt and at the corner of
least SNDR (fs_hot), from 4096-sample records, and runs the transistor
feedthrough beside the model's from 1 to 20 MHz. THD is taken from the
same record without noise. At full scale the model's THD falls from
-79.2 dBc at 0.5 MHz to -72.5 dBc at 5.0 MHz at tt, and from -78.8 to
-63.7 dBc at fs_hot. SNDR stays within 0.6 dB of 56.1 dB (tt) and 54.6 dB
(fs_hot) over frequency and falls 6 dB for each halving of the amplitude,
as the noise sets it. With the sample held at mid-scale, the model's
feedthrough is within 0.33 dB of the transistors' from 1 to 10 MHz at tt,
0.85 dB at 15 MHz and 2.6 dB at 20 MHz, where the model falls off faster
(section 8). The results are in ``doc/records/model_sweep.txt`` and
``doc/records/feedthrough_sweep.txt``.

8. Curves
=========

.. figure:: datasheet_spectrum.png

   Spectrum of 64 held samples at 4.84 MHz full scale, at tt and at the
   worst THD corner. Made by ``doc/datasheet_plots.py`` from run S,
   extracted.

.. figure:: datasheet_feedthrough.png

   Hold feedthrough against input frequency at tt with the sample held at
   mid-scale, transistors beside the model. Made by
   ``doc/datasheet_plots.py`` from run R, extracted and model.

.. figure:: datasheet_noise.png

   Output noise density in hold at tt and at the corner of most noise, an
   estimate from ``.noise`` of the held state. Made by
   ``doc/datasheet_plots.py`` from run S, extracted.

.. figure:: datasheet_settling.png

   Output error after the late full-scale steps of the settle bench, at tt
   and at the worst settling corner. Made by ``doc/datasheet_plots.py``
   from run S, extracted.

9. Layout
=========

Every leaf block is drawn by its own Magic script in ``layout/``, which
places the kit's devices and wires them by hand, with a small file of
shared drawing procedures (``layout/common.tcl``). ``make layout`` writes
each block's GDS and merged extraction into ``build/``. Each block has its
own configuration in ``signoff/`` (kind analog) with DRC, LVS, extraction
and one row on the block alone; every one gives zero DRC errors and an LVS
match in run S. The blocks are not yet assembled into one macro layout, so
the rows of section 4 see each block's own wiring and not the wiring
between blocks. The sizes are these.

.. list-table::
   :header-rows: 1
   :widths: 18 18 14 50

   * - Block
     - Size (um)
     - Area (um2)
     - Drawn as
   * - nyash_core
     - 245.2 x 106.7
     - 26 165
     - switches, hold capacitors, input pairs, tails and degeneration in
       common centroid
   * - nyash_amp
     - 152.5 x 70.8
     - 10 800
     - mirror and bleeder loads in halves A1 B1 B2 A2 with end dummies,
       bleeder resistors interleaved, MO across the block, RZ and CC beside
       the DB drop
   * - nyash_bias
     - 121.9 x 148.0
     - 18 044
     - PMOS mirror units of four fingers in two interleaved rows, switches
       and replica in one row, NMOS sinks A B B A, bleeders A B B A between
       dummy bodies, CNB and CPL beside them
   * - nyash_driver
     - 64.4 x 28.1
     - 1 808
     - NMOS and PMOS rows about one track channel, delay chains in compact
       columns, TRK and TRK_B side by side on metal4 at the core edge
   * - nyash_trimdac
     - 404.4 x 116.2
     - 46 998
     - one row of 66 string segments (two dummies), each turned so that
       its two bodies stack across the row, the six-level tree below it and
       C1 at the bottom edge under VTRIM
   * - total
     -
     - 103 815
     -

The core's CH1 and CH2 are four 13.5 x 13.5 um MIM units each in an
ABBA / BAAB array. S1 and S3 mirror each other about the axis of the array,
with S2 on it, so that the VIN routes to H1 and H2 are equal, and the four
input devices form a common-centroid quad in one n-well with their tails
interleaved. Dummies close every row, and grounded metal shields the hold
nodes and VTRIM from the VIN and clock routes. In the extraction VIN
couples 4.41 fF onto H1 and 4.42 fF onto H2, and H1 and H2 carry 182.4 and
182.8 fF of wiring.

In the amplifier the DA, DB and NB tracks run between the mirror and
bleeder rows and end at the edge that faces the core; VOUT is one metal3
column from ML's drains through MO's drain strap to CC's bottom plate. The
kit's MIM generator stops at 30 um, so CC (38 um) is drawn with its limits
raised and the bias filters CNB (32 um) and CPL (39 um) are painted from
their layers. The driver's extraction loads TRK with 21.7 fF and TRK_B with
14.6 fF inside the cell, most of it in MNTRK's own diffusion, and its delay
chains with about 2.9 fF a node, which lengthens the hold gaps of
section 4.3. In the DAC every junction of the string is drawn alike, the
end dummies tie both ends to TRIM_LO and TRIM_HI, and VTRIM leaves the two
level-6 switches on a 6 um strap to C1, with about 1.1 fF to TRIM5 and its
complement.

.. figure:: nyash_core_layout.png

   The core as drawn. Made by ``doc/layout_views.py`` from
   ``build/nyash_core.gds``.

.. figure:: nyash_amp_layout.png

   The amplifier as drawn. Made by ``doc/layout_views.py`` from
   ``build/nyash_amp.gds``.

.. figure:: nyash_bias_layout.png

   The bias cell as drawn. Made by ``doc/layout_views.py`` from
   ``build/nyash_bias.gds``.

.. figure:: nyash_driver_layout.png

   The switch driver as drawn. Made by ``doc/layout_views.py`` from
   ``build/nyash_driver.gds``.

.. figure:: nyash_trimdac_layout.png

   The trim DAC as drawn. Made by ``doc/layout_views.py`` from
   ``build/nyash_trimdac.gds``.
