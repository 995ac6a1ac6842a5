.. ---------------------------------------------------------------------------
.. failures.rst : design failures met and how each was mended
.. ---------------------------------------------------------------------------

==============================
Nyash design failures
==============================

Every figure here comes from a simulation of the schematic netlists, at tt
unless a corner is named: the sign-off benches run by ``signoff sim`` or
``signoff run``, or copies of the same decks with one block changed.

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
differential, so the error it leaves is even in the signal. No fix is in
place yet; the row ``thd_mismatch`` is pending.

1.7 Distortion and settling at the corners
------------------------------------------
THD misses at ss_cold, ss_hot, ff_hot and fs_hot (worst -45.9 dBc at
fs_hot), and settling misses at ss_cold, ss_hot and fs_hot after the steps
5 ns before the hold edge (worst 0.73 mV at ss_cold). At fs_hot and VIN
0.25 V the conducting input devices sit at the edge of saturation (0.38 V
across against a saturation voltage of 0.39 V), and the loop gain falls to
43 dB. No fix is in place yet; both rows are pending.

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
