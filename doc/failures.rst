.. ---------------------------------------------------------------------------
.. failures.rst : design failures met and how each was mended
.. ---------------------------------------------------------------------------

==============================
Nyash design failures
==============================

Every figure here comes from a sign-off bench run by ``signoff sim`` or
``signoff run``, or a copy of the same deck with one block changed, at tt
unless a corner is named. Sections 1 and 2 were run on the schematic
netlists except where a note names the extracted core, and sections 3 and 4
on the macro with the extracted core.

1. Circuit
==========

1.1 Held error of 24 mV on the first sample
-------------------------------------------
The first held sample at 350 ns was 24 mV off. PB carries about 12 pF of
tail and load gates and was charged by 20 uA, so the bias was still moving
when the clock started. The bias diode now carries 25 uA and every bench lets
the bias settle for 400 ns after the supply ramp (first track at 600 ns).

1.2 Loop gain collapsed at the bottom of the output range
---------------------------------------------------------
With the second stage at W/L 90/1 and 500 uA, its device sat at a drain
voltage of 0.25 V against a saturation voltage of 0.18 V, and the DC loop
gain fell from 63 dB at mid-scale to 51 dB at VIN 0.25 V.

1.3 Even-order error from DB standing away from DA
--------------------------------------------------
THD at tt was -59.5 dBc, with the second harmonic dominant. A DC sweep of
the closed loop showed a quadratic error term that followed the sign of
V(DB) - V(DA): pair 1 moves its B device and pair 2 its A device, so a drain
offset between DA and DB turns into an even-order mismatch between the pairs.
The second-stage device now runs at the mirror current density with the same
length (250/1 against 100/1 at 500 and 200 uA), so DB sits within 6 mV of DA.
The quadratic term fell from 7.1e-3 to 1.4e-3 per volt and THD at tt to
-63.2 dBc.

1.4 Overshoot after a late rising step
--------------------------------------
A variant with a 200 uA output current source overshot to 0.93 V after the
late 0.25 to 0.65 V step. DB fell to 0.07 V while VOUT slewed at 36 V/us,
because CC loads the output while DB is held low, and the loop recovered only
after 40 ns. The current source stays at about 500 uA (90 V/us).

1.5 A quiet tail for pair 1 made distortion worse
-------------------------------------------------
A 50 kohm filter between PB and the pair 1 tail gate was tried, to keep the
output stage kicks on PB off the hold nodes. H1 - H2 improved by 3 dB, but
the two tail currents then differed during settling and THD fell to
-42.5 dBc. Both tails stay on one PB.

1.6 Second harmonic with mismatch
---------------------------------
Eight mismatch samples at tt gave THD from -60.9 to -43.7 dBc, second
harmonic dominant, against -63.1 dBc without mismatch. A mismatch current
at DB (mirror or output stage) is a constant that the loop must cancel
through the pairs, whose transconductance falls by about 30 % at 0.2 V
differential, so the error it leaves is even in the signal. The quadratic
part of the closed-loop DC error in track, taken over 30 mismatch samples,
predicts the worst sample within 1 dB (-44.3 dBc), so that DC sweep was used
to size the repair. Three attempts follow.

1.6.1 Degeneration alone
~~~~~~~~~~~~~~~~~~~~~~~~
Split tails with res_high_po degeneration (about 5.3 kohm, pairs at 100 uA
a tail) brought the worst of 30 samples to -68.6 dBc, but the untrimmed
offset rose to 8.9 mV sigma, because the mirror's mismatch current and the
tail mismatch are now referred through a quarter of the transconductance.
Lighter degeneration traded one for the other: 4.0 mV sigma left -50 dBc.

1.6.2 Larger mirror and tails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A regression of the offset on each device pair's threshold difference, over
30 samples, showed the mirror at 7.4 mV sigma of the 9.9 mV. A mirror of
four times the area halves that term, but its gate capacitance moved the
mirror pole near 60 MHz and the phase margin at ff_hot and fs_hot fell
under 55 deg.

1.6.3 Bleeders under the mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Two long nfet_01v8 current sinks (W/L 192/8, gates on a quiet bias NB) now
take 300 of the 400 uA on each of DA and DB, so the mirror runs at 100 uA
and its mismatch current and output conductance fall with it, while the
bleeders' own mismatch is small because they are strongly inverted and
large. With tails of 400/1 at 200 uA and 1.9 kohm between the split sources,
30 samples give 3.7 mV sigma of offset and a worst second harmonic of
-71.6 dBc by the DC sweep; the transient THD of 30 samples on the extracted
core (``make thd-mismatch``) is -70.4 to -67.7 dBc. The bleed ratio stays at 75 %, because during a
full-scale step one side of the mirror can fall to half its current, and
a bleeder taking more than that would empty DA.

1.7 Distortion and settling at the corners
------------------------------------------
THD missed at ss_cold, ss_hot, ff_hot and fs_hot (worst -45.9 dBc at
fs_hot), and settling missed at ss_cold, ss_hot and fs_hot after the steps
5 ns before the hold edge (worst 0.73 mV at ss_cold). At fs_hot and VIN
0.25 V the conducting input devices sit at the edge of saturation, and the
loop gain fell to 43 dB. The causes and fixes are 1.8 to 1.12; the repaired
schematic gives -61.9 dBc at fs_hot and 0.075 mV at ss_cold.

1.8 Output source off its reference
-----------------------------------
The output source ML was at L 0.5 against a bias diode at L 1, so DB - DA
moved from -2.5 mV (ss_cold) to +12 mV (fs_hot). ML now mirrors its own
diode at the same length and density, and MO runs at the mirror's density,
so DB - DA stays between -7 and +10 mV at every corner. The DC sweep shows
about 20 uV of quadratic error per millivolt of DB - DA at fs_hot, so this
balance matters more than the loop gain.

1.9 Hold nodes 18 mV below the sample
-------------------------------------
S1 and S2 leave their channel charge on the hold nodes, which puts both
about 18 mV below the sampled level. The difference cancels, but pair 1 then
runs 18 mV lower than pair 2, and at fs_hot its device at VIN 0.25 V left
saturation: the amplifier's quadratic error in hold was 608 uV against
159 uV in a DC sweep. Half-size dummies MD1 and MD2 on TRK_B take the charge
back, the hold nodes sit within 2 mV of the sample, and THD at fs_hot went
from -53.4 to -60.6 dBc in that step.

1.10 Slow PB after an output step
---------------------------------
With the output source on PB, a 0.4 V step on VOUT kicked PB by 3 to 4 mV
through the gate-drain capacitance of ML, and PB, loaded by 12 pF of tail
and source gates and fed by a 25 uA diode, recovered with a 35 ns time
constant. The tail currents and VTRIM followed, and settling missed at
every corner but ss_cold. ML now has its own diode PL, the PB diode carries
50 uA and feeds only the tails.

1.11 Nulling resistor too large
-------------------------------
Raising RZ to 4 to 5 kohm showed 66 to 71 deg of margin with 52 to 72 MHz of
unity-gain frequency in the AC bench, but the settle bench then missed by
1 to 4 mV at every corner: the zero fell below the unity-gain frequency and
left a slow pole-zero doublet. RZ is now about 1.3 kohm with CC at 1.6 pF.
The planted fault ``circuit_rz_long`` doubles RZ.

1.12 Bias start-up through the bleeder gates
--------------------------------------------
With PB derived from the same NMOS diode as the bleeders, 3000 um2 of
bleeder gate on that node held PB 10 mV away from its final value 400 ns
after the supply ramp at ss_cold, and the first held sample was 0.78 mV off.
PB now has its own small NMOS diode (MN1, MN2), and only the bleeders and
PL hang on NB.

1.13 VTRIM deviation at the read
--------------------------------
The late steps leave VTRIM 0.057 to 0.155 mV from its final value at the
read (worst at ss_hot, extracted core), against a budget of 0.05 mV. A step
moves the source of MB2, whose gate (272 um2, about 1 pF) couples charge
onto VTRIM, and the DAC (about 1.6 kohm, mostly the tap resistance of the
string) passes it back slowly. Tightening the DAC time constant to 6 ns was
the first attempt, and the design as built is its record
(``doc/records/vtrim_attempt_tau.txt``); the first circuit, with half the
input-device area, met the budget at tt only. Two more attempts follow.
``make vtrim-attempts`` runs all three with the settle and trimdac benches
at the five corners on the extracted core.

1.13.1 String at a quarter of its resistance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each string segment at four times its width (mult 8) cut the DAC time
constant to 1.5 ns at tt and the VTRIM deviation to 0.023 to 0.058 mV. The
output settling error rose from 0.035 to 0.093 mV at tt and to 0.255 mV at
ss_cold, which misses the 0.25 mV limit, and the reference current of 26 to
29 uA through the 100 ohm pins narrowed the span to -17.4 and +16.9 mV
(``doc/records/vtrim_attempt_string.txt``).

1.13.2 Twice the filter capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 31 x 31 um filter capacitor with the original string raised the deviation
to 0.066 to 0.275 mV, the settling error to 0.239 mV at ss_hot and the DAC
time constant to 7.0 ns (``doc/records/vtrim_attempt_filter.txt``).

The three attempts show that the VTRIM motion is part of the loop's own
settling. VTRIM moves with the source of MB2 and takes back part of the
output's settling tail, so a stiffer or slower VTRIM makes the output
worse. The budget of R17, which treats the deviation as an error added to
the output, cannot be met without losing the settling row, and the design
keeps its original DAC (best figure 0.155 mV at ss_hot). The row
``vtrim_deviation`` stays in ``signoff/pending``, marked out of reach with
these three records.

2. Benches
==========

2.1 Supply started at full voltage
----------------------------------
With a dc value on the supply PWL, ngspice (in the kit's compatibility mode)
used it for the transient operating point, so the bench started at 1.8 V
and stepped to 0 V. The sources now carry no dc value; ``supply_start`` is 0
for transient benches and vdd for the operating-point benches (pm, noise).

2.2 Function bench took four minutes
------------------------------------
A 20 ps print step also capped the time step, which gave 71,000 time points
for 1.4 us. A 0.5 ns step gives 5,900 points and the same figures to 0.01 mV.

2.3 Trim command saw one cell
-----------------------------
The trim command bench listed only nyash_core, and its netlist lacked the
other blocks. Every leaf cell is now listed for that bench.

2.4 Equal time stamps in wrdata
-------------------------------
A THD run at ff_hot failed in its post step with "time does not increase",
because wrdata printed time with nine digits and two steps 10 fs apart came
out equal. The THD, settle and feedthrough benches now set ``numdgt`` to 12.

2.5 Extracted transients four times slower
------------------------------------------
Magic extracts every finger of the core as its own transistor (288 devices
against 24 in the schematic), and a THD run took over 12 minutes at each
corner, which would have put CI past its time. The macro's configuration now
simulates the same extraction with parallel fingers merged by
``nyash/merge.py`` (widths, junction areas and perimeters added, finger
count kept, every parasitic capacitor kept, shorted dummies dropped), which
brings a THD run to about 4 minutes. The kit's mismatch scales with the total
width, so a merged device draws the same spread as its fingers together. The
core's own configuration keeps Magic's netlist.

3. Layout
=========

Figures in this section come from ``signoff run signoff/nyash_core.toml``
and ``signoff extract`` on the drawn core, capacitance only.

3.1 Wires at twice their coordinates
------------------------------------
Magic's ``box values`` read lambda units under the default snap, so every
painted wire landed at twice its position while the generated devices did
not. The script sets ``snap internal`` before drawing.

3.2 Design-rule slips
---------------------
Hold-node metal3 tracks 0.4 um from the capacitor plate broke capm.11 and
capm.2b_a, and moved 1.5 um out. A 0.37 um via pad beside a 0.32 um wire left
0.135 um gaps (met2.2), so joining wires are as wide as their pads. A via
stack with a 0.38 um metal3 pad broke the minimum area and now gets 0.5 um.
Tie rails that ended flush with their contacts broke met1.4 and met1.5.
Unstrapped gate pads broke met1.6, as expected for generated devices.

3.3 LVS: floating well and unshorted dummies
--------------------------------------------
MPT's own n-well had no tap, and the tie strap of each tail dummy stopped
short of its source and drain bar, so the dummies showed as extra devices.
The guard ring of MPT is tied to its source and the straps reach the bar.

3.4 VOUT beside H1
------------------
The VOUT track ran beside the H1 track and coupled 4.25 fF onto H1 and almost
nothing onto H2. A grounded track between them brings it to 0.02 fF.

3.5 Unequal hold-node wiring
----------------------------
With mirrored routes H2 still carried 5.7 fF more than H1, from the coupling
of S2 to VREF and the gate nets of S3, which unbalances the pedestal. A
metal4 stub on H1 over the ground plane (2 by 16 um) evens the totals to
0.04 fF (193.4 fF each). It must be tuned again after any change to the
hold wiring.

3.6 Tail supply drop on a drain strip
-------------------------------------
With 20 fingers in each tail half, the placement rule put the VDD drop on a
drain strip, which would have shorted VDD to the tail node. The drop now
picks its strip by finger parity.

4. Model
========

4.1 .ac shows the wrong feedthrough
-----------------------------------
A first model bench read the VIN coupling onto the hold nodes from an .ac
run in hold. It gave VIN onto H2 3 % above VIN onto H1 and -83.5 dB at the
output, where a transient with the same circuit and bias gave H2 1.2 % below
H1 and -92.4 dB at 0.02 and 0.2 V amplitude alike. ngspice's small-signal
capacitances of the off switches do not match the charge that the transient
integrates. The .ac results for the hold-node capacitance and the amplifier
gains agree with transient probes within 0.1 %, so the model takes only
those from .ac and reads the VIN coupling from the extracted netlist.

4.2 Hold nodes at their leakage balance
---------------------------------------
At the hold operating point nothing but leakage sets H1 and H2, and H2 sat
at 0.58 V with VOUT at 0.31 V, which moved the amplifier off its operating
point. The hold bench ties each hold node to mid-scale through 100 Mohm,
far above its 20 kohm at 5 MHz, and reads the leakage from that current.

4.3 Common-mode gain lost in the differential
---------------------------------------------
A common-mode gain solved from two current probes into H1 and H2 in hold
came out 0.1 % of the probe response and was dominated by fitting error
(real part +1.4e-3 against -0.2e-3). The track bench now drives VIN and
VREF together, so the common mode is measured alone, and the model then
agrees with the transistors within 0.6 dB at every corner.

4.4 A half-width replica passes the feedthrough limit
-----------------------------------------------------
The planted slip of S3 at half the width of S1 raises the hold feedthrough
to -61.0 to -62.2 dB on the extracted core, inside the -60 dB limit, so it
would go unnoticed by that row. The own rows feedthrough_target and
model_feedthrough hold the transistors and the model to the -80 dB
cancellation target of the plan, and both catch the slip.

4.5 Model SNDR short of the stretch goal
----------------------------------------
The model's SNDR at a near-Nyquist full-scale input is 49.8 to 50.7 dB over
the corners against the 58 dB stretch goal, with THD at -61.7 to -70.7 dBc.
The output noise in hold, an estimate from .noise integrated from 100 kHz to
10 GHz, is 400 to 446 uV rms against the plan's 80 uV for the amplifier and
60 uV for the trim DAC. It is about 32 nV per root hertz, flat to 100 MHz.
The bleeders MBA and MBB (166 and 146 uV), the mirror (140 and 123 uV) and
MO (123 uV) lead, because their drain currents are referred to the input
through the degenerated pairs. No repair was tried here. Lower-noise
bleeders (longer, at a larger overdrive) and a narrower noise bandwidth are
the first levers, and both move the loop gain and settling.
