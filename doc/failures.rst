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

The quieter amplifier of section 5 met the budget without any change to the
DAC (0.045 mV at worst, ss_hot, on the schematic amplifier). With the
degeneration resistor at about 0.97 kohm, the source of MB2 moves less after
a late step, so the kick on VTRIM is smaller.

1.14 Held-sample THD at the hot corners
---------------------------------------
With the first amplifier, THD was -61.8 dBc at ss_hot and -62.1 dBc at
fs_hot against -69.9 dBc at tt. The thd bench now also prints the THD of H1 - H2 at the same reads
(``thd_hold_dbc``), and the table below gives both on the extracted core.
The hold difference alone is about as bad as the output at ss_hot, so the
front end sets the distortion there. At fs_hot the amplifier adds a second
harmonic of its own (about -71 dBc, in phase with the signal), and at ss_cold
it takes back part of the front end's.

The table gives the held-sample THD of the first amplifier and the
switches as first drawn, in dBc, from ``signoff sim signoff/nyash.toml thd``
at each corner.

========  ==========  ==========
Corner    VOUT        H1 - H2
========  ==========  ==========
tt        -69.9       -71.5
ss_cold   -64.3       -62.4
ss_hot    -61.8       -62.1
ff_hot    -65.4       -66.3
fs_hot    -62.1       -63.5
========  ==========  ==========

The second harmonic of H1 - H2 at ss_hot and fs_hot lies 80 to 95 deg from
the signal's phase, so it comes from a tracking error through a time
constant that depends on the input, not from signal-dependent charge
injection, which would be in phase. A DC sweep of S1 alone gives 38 ohm at
VIN 0.25 V and 83 ohm at 0.65 V at ss_hot (81 ohm at fs_hot), against 24
and 38 ohm at tt. The PMOS half carries at most 1.3 % of the current at
VIN 0.65 V at any corner, so a wider PMOS cannot flatten that rise, and only
the NMOS width can shorten the spread. A schematic run with a third 10 um
PMOS finger confirmed this (-62.3 dBc at ss_hot against -62.6 dBc for the
schematic as built).

1.14.1 S1, S2 and S3 at 1.5 times their width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The switches were drawn at 60/0.15 (nf 6) for the NMOS and 30/0.15 (nf 2)
for the PMOS, with MD1 and MD2 at 30/0.15 (nf 3), and the H1 stub was
lengthened to 23.5 um to balance the hold nodes again. The quadrature term
fell as expected (by 3 dB at ss_hot), and THD went to -68.9, -61.4, -64.5,
-65.9 and -63.9 dBc (H1 - H2 -68.6, -61.0, -64.4, -67.2 and -66.3 dBc) at
tt, ss_cold, ss_hot, ff_hot and fs_hot. At ss_cold and tt a new error in
phase with the signal appeared, a bow of about 0.3 mV in the held
difference, so the worst corner moved from ss_hot to ss_cold and became
worse. The larger gate loads slowed TRK_B more than TRK (TRK_B after TRK by
13 to 22 ps at the switches, against 4 to 10 ps), and the charge that S1
leaves on H1 then differs from what the half-size dummy takes back by an
amount that depends on the input. Hold feedthrough rose to -82.7 dB at
fs_hot.

1.14.2 S1, S2 and S3 at 1.25 times their width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A width between the two was chosen to balance the falling tracking error
against the growing in-phase error, after schematic runs at ss_cold and
ss_hot gave -63.7 and -64.2 dBc for it: 50/0.15 (nf 4) for the NMOS and
25/0.15 (nf 2) for the PMOS, with MD1 and MD2 at 25/0.15 (nf 2), so every
finger is 12.5 um wide, and the H1 stub at 19.5 um. THD is -70.4, -64.8,
-63.4, -63.3 and -62.6 dBc (H1 - H2 -72.4, -63.1, -63.8, -64.1 and
-64.8 dBc) at tt, ss_cold, ss_hot, ff_hot and fs_hot. The worst corner
improved from -61.8 to -62.6 dBc, but -63 dBc is missed at fs_hot, where
the hold difference meets it and the amplifier's own second harmonic (about
-71 dBc, in phase) adds to that of H1 - H2. ff_hot lost 2.1 dB to an
in-phase bow of the held difference. Hold feedthrough is -86.1 dB at
fs_hot and the core's coupling row -86.1 dB.

The two attempts show that switch width alone trades the tracking error
against the charge error and the TRK_B timing, and does not reach -63 dBc at
every corner. Figures of both attempts come from ``signoff sim
signoff/nyash.toml thd feedthrough function settle noise`` at the five
corners without mismatch, on the extracted core.

1.14.3 The wider switches with the quieter amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Attempts 1.14.1 and 1.14.2 were run with the first amplifier. With the
amplifier of section 5 and the switches of 1.14.2, a whole ``make signoff``
gave THD of -69.2, -63.9, -63.2, -62.2 and -59.7 dBc (H1 - H2 -70.6, -63.2,
-63.5, -63.1 and -64.3 dBc) at tt, ss_cold, ss_hot, ff_hot and fs_hot, which
misses the thd row at fs_hot. The held difference alone stays near
-64 dBc there, so the amplifier adds the rest: its less degenerated pairs
turn the in-phase bow of the held levels that the wider switches leave into
a second harmonic of their own. The wider switches were therefore not kept,
and S1, S2 and S3 stay at 40/0.15 and 20/0.15 with the dummies at 20/0.15.
The split stays in the thd bench (``thd_hold_dbc``).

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

The quieter amplifier of section 5 raised the model's SNDR to 54.9 to
56.5 dB (``make model-records``). The measured floor confirms that 58 dB is
out of reach for this topology at the hot corners: at ss_hot the input group
alone (devices, split tails and degeneration, 118.7 uV from
``make noise-split``), the kT/C noise (73.8 uV) and the model's distortion
(-62.5 dBc, 106 uV) add to 176 uV, which caps the SNDR at 58.1 dB even with
a silent load, second stage, bias and DAC (58.3 dB at fs_hot). The input
group is set by the tail headroom at ss_cold and the offset area of the
input devices, and the distortion by the sampling switches (1.14).

5. Output noise
===============

Figures in this section come from ``.noise`` of the held state (the
``hold_noise`` bench, 100 kHz to 10 GHz), an estimate because ngspice has
no periodic noise analysis, with the core extracted and the other blocks as
schematics. Each variant was a copy of the netlists with one group of
changes, run by ``signoff sim`` with the hold_noise, pm and settle benches;
the split is by the groups that ``nyash/noise.py`` prints (input, loads,
second stage, bias, trim).

5.1 A noise shelf above the loop bandwidth
------------------------------------------
The first amplifier gave 404 uV at tt and 400 to 446 uV over the corners,
split 208 (input), 291 (loads), 154 (second stage), 104 (bias) and 32 uV
(trim). The density was 32 nV per root hertz to 20 MHz, and 258 uV of the
total lay between 100 and 200 MHz. The loop gain crossed 0 dB at 44 MHz with
82 deg of margin but fell only to -5.8 dB at 126 MHz, where its phase was
already -137 deg, so the closed loop peaked by 4 dB near 160 MHz. Two zeros
near 100 MHz held the gain up: the RZ zero (RZ about 1.09 kohm) and the
tail-node capacitance, which bypasses the degeneration resistor. At low
frequency the loads set 27 of the 32 nV, because their current noise is
referred to the input through a pair transconductance of only 0.61 mS.

5.2 Smaller nulling resistor
----------------------------
RZ at 0.74 kohm gave 357 uV at tt and RZ at 0.56 kohm 340 uV, but the
track margin fell to 61 deg at fs_hot. The loads (258 uV) were untouched.

5.3 Degenerated bleeders and a smaller mirror
---------------------------------------------
Each bleeder became seven units of an NMOS over a 4.4 kohm res_high_po, so
0.22 V across the resistors sets the current and the noise is close to
that of 630 ohm, and the mirror's share fell from 100 to 40 uA. The loads
fell to 175 uV and the total to 303 uV at tt. Two faults came with it. The
mirror was starved to 31 uA at ss_cold, where the tails give 186 uA each
against 341 uA of bleeder. The NB diode, now a unit over its resistor, had
4.6 kohm of output resistance against 10 pF of bleeder gates (192/2), so
the kick of an input step decayed with 46 ns and the first settling edge at
ss_cold missed by 0.40 mV. The bleeders are now at L 1 (140/1, a quarter of
the gate), and the tails run 5 % higher (MN2 10.5/2), which leaves the
mirror 52 to 80 uA.

5.4 Half the output-stage current
---------------------------------
MO at 300 uA gave 283 to 292 uV at tt, but the margin fell to 52 to 56 deg
at ff_hot and fs_hot. Degenerating ML as well starved its reference: the
NMOS unit that feeds PL left saturation at ss_cold (PL at 0.185 V), and ML
ran at 332 uA. MO stays at 600 uA.

5.5 Lower degeneration and a larger CC
--------------------------------------
The degeneration resistor at L 3 (about 0.97 kohm against 1.98 kohm)
raised the pair transconductance to 0.87 mS and cut the tail noise, which
reaches the output as the tail current times half the resistor. With CC at
3.2 pF, RZ at 0.51 kohm and a 3 pF filter on PL, the total was 220 uV at
tt but 245 uV at ff_hot, and the loop bandwidth fell to 26 to 31 MHz at the
slow corners, where the late step missed the settling row by 0.36 mV at
ss_hot. With CC at 2.3 pF the bandwidth was back and settling met, but the
noise rose to 266 to 290 uV at ff_hot and fs_hot with 55 to 57 deg of margin.
The gain margin, not the crossover, was short: the input devices (160/1.7)
put a pole near 150 MHz at each tail node.

5.6 Shorter input devices
-------------------------
The input devices at L 1 (160/1, 160 um2, above the 110 um2 that the offset
budget needs) move the tail-node pole up by about 2.5 times. With CC at
2.9 pF and RZ at 0.42 kohm, the margin is 70 to 84 deg, the loop bandwidth
33 to 47 MHz, and the output noise 192 to 230 uV over the corners, split at
tt 112 (input), 113 (loads), 115 (second stage), 41 (bias) and 32 uV (trim).
Filters on NB (5 kohm and 2 pF) and PL (3 pF) take the bias share from 96
to 41 uV.

5.7 PL reference out of saturation at ss_cold
---------------------------------------------
A reading of the changed plan found that the regular-threshold PL diode
needs about 1.33 V at ss_cold and 1.62 V, which leaves the degenerated unit
MN3 under it about 0.04 V. The first build measured PL at 0.33 V and ML at
567 uA instead of 600 uA there. MDL and ML are now pfet_01v8_lvt at the same
sizes, and PL sits at 0.78 V at ss_cold. The same reading found the bleeder
units at 20/1 with little margin at the fast and hot crossing with resistors
high (0.22 V across a unit with 0.17 V of saturation voltage), so each unit
is now 40/1 (0.13 V hot). With both changes the output noise is 194 to
231 uV, the margin 71 to 85 deg, and the settling error at most 0.1 mV. The
function bench prints both headroom figures (``bleeder_vds_low_mv``,
``bleeder_vds_high_mv`` and ``pl_unit_vds_mv``).

5.8 DB off DA with the low-threshold output source
--------------------------------------------------
With ML as pfet_01v8_lvt at 12 copies of MDL, the whole ``make signoff``
gave -59.8 dBc of THD at fs_hot, against -62.6 dBc with the regular-threshold
pair, while H1 - H2 stayed at -63.2 dBc. The low-threshold ML at about 1.1 V
of drain voltage carried 637 uA instead of 600 uA (channel-length modulation
against its diode at 0.8 V), so MO ran above the mirror's density and DB sat
4 to 6 mV above DA at mid-scale (15 mV at ss_cold), which turns into an
even-order error (1.3 and 1.8). ML at 285/1 gave -61.5 dBc at fs_hot, and
ML at 270/1 (570 uA) gives -62.7 dBc there, with the worst corner at ss_hot
(-62.0 dBc). This is the design as built. Its CI run (fresh clone of commit
02eac6f) gives 191 to 229 uV of output noise in hold, split at tt into 111
(input), 114 (loads), 112 (second stage), 42 (bias) and 32 uV (trim), THD of
-62.0 dBc at worst (ss_hot), 0.096 mV of settling at worst (fs_hot), 69 deg
of margin at worst and 2.91 mW at tt, and the model's SNDR is 54.9 to
56.5 dB.

6. Distortion with mismatch
===========================

Figures in this section come from the macro with the extracted core and
the other blocks as schematics, at fs_hot with the sign-off seeds 1 to 16,
unless named otherwise. The static figures come from ``benches/bow.sp``, a
DC sweep of the closed loop in track, whose error is fitted as a cubic in
VIN - 0.45 V; its second-order term gives the second harmonic of a
full-scale sine (``nyash/split.py``). ``make mismatch-split`` gives each
device group its mismatch draws alone, with every other device of the kit
wrapped so that the kit's ``mismatch_factor`` is zero for it; the draws
keep their order, so a group sees the same values as in the full sample.

6.1 Two samples in sixteen over the limit
-----------------------------------------
Before this change the THD at fs_hot over 16 samples ran from -62.99 to
-58.39 dBc, with samples 1 (-58.39) and 8 (-60.13) over -60 dBc, while
H1 - H2 stayed at -63.19 to -62.94 dBc. The static second harmonic of those
samples ran from -151 to +163 uV (sigma 78.5 uV) and ordered the THD
(+163 uV in sample 1, -151 uV in sample 8). With the front end fixed, the
THD behaves as the root sum of about 142 uV and the static term plus
32 uV, so the limit allows the static term from about -170 to +110 uV.

The split of the static term by device group, sigma over the 16 samples:

============================  ==========
Group                         Sigma (uV)
============================  ==========
Bias cell (PB, NB, PL)        79.7
Mirror MM1, MM2               58.8
Bleeder resistors             25.2
Bleeder transistors           15.0
Tails                         13.2
Input devices                 11.7
Degeneration resistors        10.0
MO and ML                     4.0
============================  ==========

Two paths carry it. A current at DB is cancelled through the pairs, whose
transconductance falls at 0.2 V differential, and 1 uA there gives 52 uV
(the product rule). DB - DA gives 14.6 uV per mV, because the input device
at VIN 0.25 V sits 57 mV from its triode edge at fs_hot (drain-source
voltage 0.347 V against 0.290 V of saturation voltage) and its output
conductance, 162 uS there, changes over the range. The bias cell acts only
through DB - DA. Its mismatch moves the tail and bleeder currents, whose
difference is the mirror current (60 of 410 uA), and ML, which follows
the bleeder unit on PL, so DB - DA spread over -15.4 to +5.7 mV (sigma
5.8 mV).

6.2 The kit's resistors do carry mismatch
-----------------------------------------
The tool notes hold that res_high_po has no local mismatch in ngspice. That
is true of the kit's ``libs.tech/ngspice`` library, whose resistor slopes
are fixed at zero, but sign-off loads ``libs.tech/combined``, where the body
draws 2.06 % um over the square root of its area and each head 6.3 % um^0.5
over the square root of its width, and the MIM area 0.47 % um. Two equal
resistors in one sample differ (body 3576.5 against 3576.3 ohm, heads 194
against 181 ohm at seed 1), and with every MOS device quiet the offset
still moves from sample to sample. Every mismatch sample of this project
therefore already holds the resistor mismatch, and the split gives its
share instead of an added estimate: the bleeder resistors 25.2 uV of the
second harmonic and 0.62 mV of offset (sigma), the degeneration resistors
10.0 uV and no offset.

6.3 Output source copied from the mirror (attempt 1)
----------------------------------------------------
A third mirror device MM3 (40/1, gate DA) fed the PL diode through a
cascode on NB, so ML copied the mirror's own current. DB - DA stayed within
-3.3 to -1.9 mV at the five corners and the bias cell's share fell from
79.7 to 10.6 uV, but the copy carries DA's signal and DA's collapse while
the output slews. The output source then moves inside the 40 ns before the
read, and with DB's low impedance that shows at the output:

================================  ==============  ==============  ==========
Variant                           Settling (mV)   Noise (uV)      THD ff_hot
================================  ==============  ==============  ==========
Copy with 3 pF on PL              0.49 to 1.07    247 to 253      -63.6 dBc
Copy with nothing on PL           0.21 to 0.38    284 to 289      -63.6 dBc
Copy through 50 kohm and 3 pF     0.35 to 14.0    183 to 228      not run
Gate through 25 kohm and 2 pF     0.73 to 4.7     not run         not run
================================  ==============  ==============  ==========

The settling row fails in every variant, and without the filter the
output noise fails as well, so the copy was dropped.

6.4 Bias chains and resistors (attempt 2)
-----------------------------------------
A smaller mirror share with the old PL reference (mirror 40/1 at 38 uA)
spread DB - DA over -10.7 to +29 mV at the corners, because the mirror
current is a smaller difference. With the mirror as it was, the bias
transistors were given four times their area (MR 40/2, MC1 200/2, MC2
400/2, MN1 20/4, MN2 42/4, MD 200/1) and their currents doubled where a unit
must match (NB diode and PL reference at two bleeder units), and every
bleeder resistor unit became 2.85/38 in place of 1.41/17.9. The sigma fell
to 62.4 uV (bias 39.7, mirror 59.8, bleeder resistors 12.7), with DB - DA at
the corners still from -10.5 to +6.2 mV.

6.5 PB reference at the tails' drain voltage (attempt 3)
--------------------------------------------------------
The tails' drain voltage runs from 0.19 V at ss_cold to 0.93 V at ff_hot,
while the PB diode sat near 0.9 V, so the tail current, and with it the
mirror current, moved with the supply. MD now has its drain at TD, the
source of MIR (pfet_01v8_lvt 80/1 at the input devices' density, gate at
VREF), so it sees a tail node at mid-scale. With MDL at 50/1 DB - DA ran
from -4.1 to +0.4 mV at the corners, but the sigma stayed at 65.3 uV, with
the mirror at 62.6 uV.

6.6 Mirror and MO at a lower density
------------------------------------
The mirror and MO at two thirds of their density (105/1 and 980/1) gave
53.1 uV and 67.3 deg of margin, and at half (140/1 and 1300/1) 46.8 uV
(mirror 45.3, bias 21.3) with 63.6 deg. DA sits 35 mV lower, so the input
device at VIN 0.25 V is farther from its triode edge, DB - DA gives 8.9 in
place of 14.6 uV per mV, and the mirror's larger area lowers its mismatch
current. RZ at 1.41/0.9 (about 0.49 kohm against 0.42 kohm) gives back 1.5 deg for 4 uV of noise, and MO at
1150/1 with MDL at 50/1 brings the power to 3.23 mW at tt. This is the
design as built. Its split (``make mismatch-split``) gives a sigma of
46.0 uV, from -76 to +90 uV, with the mirror at 45.3, the bias cell 21.1,
the bleeder transistors 12.8 and resistors 11.4, the input devices 8.1, the
tails 7.4, the degeneration resistors 5.3 and the output stage 2.2 uV, and
DB - DA from -6.7 to +2.3 mV (sigma 2.6 mV). The output noise in hold rose
from 191 to 229 uV to 203 to 239 uV (``make noise-split``), mostly in the
bias lines (60 to 75 uV), which now carry twice the current.

7. Power-down
=============

Figures in this section come from ``benches/powerdown.sp`` and
``benches/hold_noise.sp`` on the macro with the extracted core and the other
blocks as schematics, run by ``signoff sim`` with one block swapped for a
variant where named. The noise figures are estimates from ``.noise``.

7.1 Filter capacitors behind narrow switches (attempt 1)
--------------------------------------------------------
The first build kept the charge of both bias filters in power-down: CNB sat
behind an NMOS switch (10/0.5) and CPL behind a PMOS switch (20/0.5), each
opened by PD while NB and PL went to their rails. The output noise in hold
rose to 246.2 uV at fs_hot and 244.0 uV at ff_hot, against 238.5 and
239.3 uV before and a 250 uV limit. With only CNB behind its switch the
noise was 240.0 uV, with only CPL 244.5 uV, so PL's filter had lost most of
its effect. The review's short run of one switch alone showed why: at ss,
1.62 V and 0 C, PL sits near 0.8 V and the PMOS switch with its gate at VSS has
0.24 to 116 Mohm for PL between 1.0 and 0.8 V, so CPL is in effect not on
PL at all (section 8 of ``doc/design_review.rst``).

7.2 Filter capacitors behind wide switches (attempt 2)
------------------------------------------------------
Switches ten times wider (100/0.5 and 200/0.5) brought the noise back to
239.6 uV at fs_hot and 239.2 uV at ff_hot, but the wake at ss_cold became
worse than with no switch. With the first bench, which woke the macro 50 ns
before a sampling edge, the first sample after PD fell was 156 mV off and
the first settled one came at 0.29 us, against 2.9 mV and 0.19 us with both
capacitors left on their lines; with CNB alone behind its switch it was
107 mV and 0.29 us. The charge kept on CPL is shared onto PL at wake and
turns ML on before the tails carry current, so VOUT is driven away and must
come back. The kept charge would not last either: in the review's
single-device runs the plates leak 32 to 137 pA at 105 C and 1.98 V, so
they are empty after 10 to 70 ms of sleep.

The capacitors now stay on their lines and discharge with them. The lines
recover on their own branch currents. At ss_cold, the worst case, PB swings
1.17 V with about 15 pF of tail gates at 102 uA (0.17 us), NB 1.00 V with
6.7 pF at 99 uA (68 ns) and PL 0.84 V with 5.6 pF at 98 uA (48 ns), well
inside the 1 us of the wake row. The swings and currents come from an
operating point of the power-down deck at ss_cold with PD low, the
capacitances from the gate areas and MIM sizes, so these times are
estimates; the wake row measures the whole recovery.

7.3 Wake measured against its own late samples
----------------------------------------------
The first wake measurement compared each sample after PD fell with the
sample of the same phase among the last eight of the run. A macro that never
woke, with VOUT at VSS or the driver stuck in hold, repeats itself as well
and would have passed with 0.09 us. The reference is now the eight settled
samples before PD rises, so a lasting shift or a dead output never settles
and the bench fails; ``tests/test_measure.py`` holds both cases.

7.4 One of thirty mismatch samples over the THD limit at fs_hot
---------------------------------------------------------------
``make thd-mismatch`` at fs_hot on the design as built (seeds 1 to 30)
gives -63.80 to -59.75 dBc, sigma 0.88 dB, with sample 16 over -60 dBc;
before the power-down devices were added the same seeds gave -63.41 to
-61.19 dBc, sigma 0.42 dB, with sample 16 the worst as well. At ff_hot the
record is -70.75 to -60.98 dBc (sigma 2.39 dB), 0 of 30 over, against
-70.60 to -61.74 dBc before. The held difference H1 - H2 stays at -63.8 to
-63.5 dBc over the samples, so the amplifier's mismatch current sets the
miss, as in section 6.

The kit draws each device's mismatch in netlist order. The VOUT pull-down
at the end of the amplifier and the switches appended to the bias cell
shift the draws of the bias cell and of every block after it, so sample 16
carries a different bias-cell draw than before. With the same seeds at
fs_hot, sample 16 gives -59.91 dBc with the bias cell's two copy switches
removed (MC1 and MC2 straight into N1 and NBD), and -60.87 dBc with them
and the VOUT pull-down removed, which gives the bias cell its old draws
back. About 0.9 dB of the change is the new bias-cell draw and about
0.3 dB the rest of the change (the driver, the switches, the solver). No
fix was tried yet; the miss stands in ``signoff/pending``. The levers of
section 6 remain: the mirror's mismatch current (45 uV of the 46 uV sigma of
the static second harmonic) and the bias cell (21 uV).

8. Leaf block layout
====================

Figures in this section come from ``signoff run`` of each block's own
configuration (``signoff/nyash_amp.toml``, ``nyash_bias.toml``,
``nyash_driver.toml`` and ``nyash_trimdac.toml``) and from ``signoff sim``
of the macro benches at tt with the block extracted (capacitance only).

8.1 Total width given as the finger width
-----------------------------------------
The kit's MOS generator takes ``w`` per finger. The first amplifier script
passed each device's total width, which drew 70 um fingers, thousands of
DRC errors and an LVS result with every port shorted to the substrate. Each
script now passes W/nf, as the core's does.

8.2 MIM capacitors over 30 um
-----------------------------
The generator clips a cap_mim_m3_1 at 30 um a side, with only a warning,
so CC (38 um) and the bias filters CNB (32 um) and CPL (39 um) came out
smaller than the schematic. The amplifier passes ``wmax`` and ``lmax`` to
the generator; the bias cell paints the capacitor from its layers. Both
pass DRC (the KLayout deck allows 40 um) and LVS at the drawn size.

8.3 Design-rule slips
---------------------
Generated gate pads left alone failed met1.6 until a bar closed them, and
one gate via placed 0.3 um off its pad left a 0.025 um metal1 notch
(met1.2). Wide VDD and VSS tracks at the signal pitch broke met3.2, two
drops of one net 0.3 um apart broke the via2 spacing, and metal3 tracks
and via stacks within 1.2 um of a capacitor broke capm.2b_a and capm.11.
Tracks now take their pitch from their widths, close drops share one via,
and capacitors keep 1.5 um. A chain well 1.06 um from the PMOS row's well
broke nwell.2a and now reaches into it. Long single-side-contact devices
are centred on their ring with the channel off centre, which put the
driver's rings 0.175 um off its rails (li.3); the driver keeps both gate
contact rows. The bias script checks its own metal2 for shorts and spacing
before it writes the GDS, which found two crossings in the first cut.

8.4 Hold gaps lengthened by the driver's wiring
-----------------------------------------------
The driver's delay chains are 0.42/1 inverters, so wiring on their nodes
sets the gaps. The first cut, with the chains spanning the whole channel,
put about 7 fF on each node and gave 5.3 and 6.0 ns against 2.4 and 2.8 ns
on the schematic (tt). Compact chain columns beside the HOLD stage brought
this to 2.9 fF a node and 3.50 and 4.25 ns. With the wiring capacitance
deleted from the extraction the gaps return to 2.33 and 2.72 ns, so the
rest is the wiring itself. The gaps stay far above their 0.5 ns limit and
shorten track by about 1.5 ns, which the settle and THD benches show no
sign of at tt.

8.5 Noise split on an extracted amplifier
-----------------------------------------
Magic extracts a poly resistor as the kit's width-named wrapper
(sky130_fd_pr__res_high_po_2p85), whose noise source sits one level deeper
than under the schematic's sky130_fd_pr__res_high_po. ``nyash/noise.py``
looked for that wrapper among the project's cells and stopped, so the
output noise row went unmeasured. It now cuts a source's path at the first
kit device instance.

8.6 Circuit faults that no longer reached the simulation
--------------------------------------------------------
The planted RZ and power-down faults edited only the schematics. Once the
amplifier and bias cell were simulated from their extractions, neither
edit reached the macro, and each block's LVS would have failed instead.
Both patches now make the same change in the layout script, and their
build runs ``make netlist layout``. Caught again: settling 0.63 mV at
ss_hot with RZ at 3.5 um, and 101.2 uA at tt with MC2 wired past MSC2.

8.7 No layout slip in the amplifier moves a locked row
------------------------------------------------------
The planted layout fault of the amplifier was to be a slip that passes DRC
and LVS and fails a locked row. Four were tried on the drawn amplifier:

- RZ drawn at 3 um: LVS compares resistor length and fails.
- RZ drawn with the 0.69 um generator: LVS fails on the width.
- RZ drawn as res_xhigh_po: LVS fails on the device type.
- DA run on metal3 over the VOUT strap for 76 um: DRC and LVS pass, the
  extraction adds 3.3 fF, and the track phase margin at fs_hot moves from
  64.68 to 64.52 deg in the macro (block row 64.98 to 64.81 deg).

Added capacitors on the block's own bench at fs_hot show why: 200 fF from
DA to VOUT gives 60.7 deg and 1 pF 43.3 deg, while 500 fF from DA to VSS
gives 63.1 deg and up to 1 pF from DB to VOUT raises the margin. A drawn
slip would need about 250 fF between DA and VOUT, some 75 times what a
route along the whole block gives. With capacitance-only extraction and an
LVS that compares every device's size, a slip inside one leaf block reaches
the simulation only through its wiring capacitance, and no leaf node but
VTRIM is that sensitive; VTRIM meets VIN only in the assembled macro. The
fault is listed in ``signoff/pending``.

8.8 Parallel resistor bodies merged on the kit's wrapper
-------------------------------------------------------
To cut run time the merge step joins each resistor's parallel bodies, as
the schematics give them (``mult=7 m=7``). Written on Magic's wrapper
(``sky130_fd_pr__res_high_po_2p85 l=38 mult=7 m=7``), ngspice under the
sign-off header drops the ``m`` when ``mult`` is also given, so each
bleeder degeneration and the NB and PL sources had one body's conductance:
the held error went to 1.2 V at tt with the bias cell so merged and to
12 mV with the amplifier. A one-resistor deck showed it (0.224 mA against
0.447 mA for two bodies at 1 V). The merge now writes the kit's base device
with its width (``sky130_fd_pr__res_high_po w=2.85 l=38 mult=7 m=7``), as
the schematics do, and the held error is back at 2.9685 mV.

8.9 CI over its time with every block extracted
-----------------------------------------------
With the amplifier, bias cell, driver and DAC extracted, ``signoff run
signoff/nyash.toml`` took 30.5 minutes and 212 CPU minutes (spec items in
25.4 minutes, faults in 5.1), against 18.0 minutes of spec items with the
core alone extracted. By the run folders the THD bench rose from 67 to 95
CPU minutes and the trim from 31 to 46. Swapping one block back to its
schematic in a THD run at tt showed the DAC as the main cost: 206 s with
every block extracted, 161 s with the DAC as a schematic, and 192 to 206 s
for each of the others. Three steps were taken, each measured on a THD run
at tt beside the one before:

- Parallel resistor bodies merged into one instance (section 8.8): 184 to
  162 s, THD the same to 0.03 dB.
- The DAC's couplings under 1 fF split to VSS at both ends (every DAC net
  is static while the macro runs): 163 to 140 s; THD moved 0.06 dB at tt,
  and at ss_hot the DAC time constant went from 5.277 to 5.299 ns and the
  VTRIM deviation from 0.0262 to 0.0266 mV.
- After these two, ``.ci/run`` of commit bc0cb6c took 31 min 52 s and
  202 CPU minutes, still over.
- The THD bench at a 1 ns step ceiling instead of 0.5 ns: 186 to 128 s at
  tt and 173 to 140 s at ss_hot; THD reads 0.04 dB (tt) and 0.10 dB
  (ss_hot) higher.

- After the three, ``.ci/run`` of commit f7c607f took 30 min 10 s and
  190 CPU minutes, with the THD bench at 64 CPU minutes.
- The DAC bench's 64 code runs, of which only the settled end is read, at
  a 2 ns step ceiling instead of 0.5 ns: 87 to 46 s at tt and 72 to 67 s at
  ss_hot. The code errors move by under 0.001 LSB (0.00013 to 0.00069 LSB
  at tt, 0.0072 to 0.0075 LSB at ss_hot) and the time constant not at all.

- After the four, ``.ci/run`` of commit 0cbb98c took 33 min 22 s (204.5
  user CPU minutes); every bench ran 10 to 15 % slower than in the run
  before, so the machine's spread is about as large as the last step.
- The block configurations, mostly single-threaded DRC and LVS, run side
  by side after the macro's instead of one after another: 2 min 16 s
  against about 6 minutes.
- ``.ci/run`` of commit f175d40 then took 30 min 59 s and 205 CPU minutes
  (spec items 22.3 minutes, faults 4.8), about a minute over 30 minutes and
  at the 200 CPU minutes. The miss stands in ``signoff/pending``.

A 2 ns ceiling on the THD bench gave no further saving (its step is set
by the clock edges), CLK starting at 400 instead of 600 ns saved nothing
measurable, and a 1 ns
ceiling on the power-down and offset benches saved little (0 to 15 %), so
neither was taken. The core's two faults are built without ``make -B``,
as the others are, so that they rebuild the core alone.
