.. ---------------------------------------------------------------------------
.. design_review.rst : faults found in the plan and their cover
.. ---------------------------------------------------------------------------

==============================
Nyash plan review
==============================

1. Findings
===========

The plan was reviewed before design by reading alone, against the
specification and the locked limits. A second reading of the plan found three
more cases (C1 to C3). Each fault below was worked by hand; the column "Cover"
names the test or run that now shows it. A run marked pending is listed in
``signoff/pending`` with its reason. Figures given for the built design come
from schematic runs of the sign-off benches.

The table lists each fault with its failing case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Every corner from the supply ramp. The mirror diode is on DA and the
       second stage inverts DB, so VOUT on the B side of pair 2 closes
       positive feedback and latches to a rail.
     - high
     - Pair 1 takes H2 on A and H1 on B; pair 2 takes VOUT on A and VTRIM
       on B.
     - ``benches/pm.sp`` prints no margin unless the loop gain at 10 Hz has
       the negative-feedback sign; rows ``function`` and
       ``function_typical``.
   * - R2
     - ff_hot and fs_hot at VIN 0.25 V. With source-tied wells the input
       threshold falls to about 0.2 V and the device leaves saturation.
     - high
     - The four input devices share one n-well at VDD; fs_hot is a locked
       corner.
     - ``benches/function.sp`` prints the drain-over-gate voltage of the
       pair at 0.25 V and the tail source-drain voltage at both ends, at
       every corner.
   * - R3
     - ss_cold at 1.62 V and VIN 0.65 V with 0.2 V on each pair. The tail
       node rises to about 1.4 V.
     - medium
     - Tail saturation voltage at most 0.12 V (0.11 V at ss_cold as built,
       split tails of W/L 400/1).
     - ``benches/function.sp`` prints the tail source-drain voltage at
       VIN 0.65 V.
   * - R4
     - settle at tt. A full-scale step moves the tail of pair 2, whose VTRIM
       device draws about 70 fC through its gate and kicks VTRIM.
     - high
     - DAC output resistance times its filter capacitance at most 6 ns
       (4.8 ns at ss_hot as built).
     - Rows ``settling``, ``vtrim_deviation`` (from ``vtrim_dev_mv`` of
       ``benches/settle.sp``) and ``dac_time_constant`` (``tau_ns`` of
       ``benches/trimdac.sp``).
   * - R5
     - offset_trimmed at the supply and temperature extremes. VREF through
       1 kohm against VIN through 100 ohm splits the S2 and S1 channel
       charge differently.
     - high
     - VREF, TRIM_LO and TRIM_HI are driven through 100 ohm like VIN.
     - Every bench (``benches/common/sources.spice``); the trim bench prints
       H1 - H2 at mid-scale at each extreme.
   * - R6
     - thd at ss_hot. Switch time-constant spread and the input-dependent
       NMOS turn-off instant together reach about -60 dBc.
     - high
     - TRK fall at most 50 ps at S1 and S2; nfet_01v8_lvt switches for
       overdrive at the top of the range.
     - Row ``thd``; rows ``trk_fall`` and ``trk_cross`` from
       ``benches/function.sp``.
   * - R7
     - thd with mismatch. Unequal tail currents stop the third-order terms
       of the two pairs from cancelling.
     - medium
     - Split tails of 400 um2 each; the bleeders of R13 remove most of the
       mismatch current at DB.
     - Row ``thd_mismatch`` (8 mismatch samples at tt, held to -60 dBc) and
       ``make thd-mismatch`` (30 samples, ``doc/records/thd_mismatch.txt``).
   * - R8
     - A part whose offset falls just inside a code step. A sign-driven
       search leaves a whole LSB.
     - medium
     - The search is followed by a comparison with the next code.
     - ``tests/test_trim.py`` (offsets just under and just over half an LSB
       in both directions); row ``offset_trimmed``.
   * - R9
     - 2-core CI. Trim samples run serially would take over 30 minutes.
     - medium
     - Short search steps, samples spread over cores.
     - The CI wall time recorded in ``README.md``.
   * - R10
     - A core layout with a DRC error, an LVS mismatch or too much coupling
       from VIN to H1, under a configuration that never draws it.
     - medium
     - ``signoff/nyash_core.toml`` of kind analog runs DRC, LVS and
       extraction; ``signoff/nyash.toml`` simulates the extracted core.
     - Both configurations in CI; planted fault ``layout_s1_contacts``.
   * - C1
     - A step 5 ns before CLK falls leaves the amplifier 45 ns; a bench that
       steps only at the start of track allows 90 ns and hides the miss.
     - high
     - The settle bench steps both ways at the start of track and 5 ns
       before CLK falls.
     - Row ``settling`` over four edges, two of them late.
   * - C2
     - A 3-sigma part with 3 % tail mismatch reaches about -58 dBc, while
       the thd row runs without mismatch.
     - medium
     - Tails sized for about 0.5 % sigma. The run showed a larger cause, a
       mismatch current at DB, which R13 fixes.
     - Row ``thd_mismatch``.
   * - C3
     - An overlapping or inverted HOLD passes every row, because nothing in
       the macro reads HOLD.
     - high
     - The function bench measures both gaps between TRK at the switch
       gates and HOLD at its pin.
     - Rows ``hold_gap_fall``, ``hold_gap_rise`` at every corner, and
       ``hold_gap_fall_fast_cold``, ``hold_gap_rise_fast_cold`` at ff,
       1.98 V and 0 C.

2. Review of the first circuit and the revised budgets
======================================================

The first whole circuit was read device by device and probed in a few short
runs, and the revised budgets were read again by hand. The findings below
were fixed in the amplifier repair; figures quoted as built come from the
sign-off benches with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R11
     - The output source at L 0.5 against a bias diode at L 1 moves DB - DA
       from -2.5 mV (ss_cold) to +12 mV (fs_hot), which gives about
       -53 dBc of second harmonic at fs_hot.
     - high
     - ML mirrors its own diode PL at the same length and density, and MO
       runs at the mirror density; DB - DA stays between -7 and +10 mV.
     - ``benches/function.sp`` prints ``db_da_low_mv`` and
       ``db_da_high_mv``; row ``thd`` at every corner.
   * - R12
     - The DC loop gain is about 44 dB at fs_hot against a 66 dB budget.
     - high
     - Degenerated pairs with bleeders under the mirror give 52 to 64 dB.
       The 66 dB budget is not met; THD is met without it, because the
       quadratic error in hold follows DB - DA and the input-device margin
       rather than the gain (``doc/failures.rst`` 1.8 and 1.9).
     - ``benches/pm.sp`` prints ``dc_gain_025_db``, ``track_dc_gain_db`` and
       ``dc_gain_065_db``; row ``thd``.
   * - R13
     - Eight mismatch samples give -60.9 to -43.7 dBc: a mismatch current at
       DB divided by a pair transconductance that falls 30 % at 0.2 V.
     - high
     - Split tails with 1.9 kohm between their sources, and bleeders that
       carry 75 % of each side so that the mirror's mismatch current falls
       with its current.
     - Row ``thd_mismatch``; ``make thd-mismatch``.
   * - R14
     - Phase margin 87 to 101 deg with 3 pF of Miller capacitance; the late
       step is 0.73 mV off at ss_cold.
     - medium
     - CC 1.8 pF with RZ about 1 kohm.
     - Rows ``settling``, ``phase_margin_track`` and ``phase_margin_hold``.
   * - R15
     - The schematic shows feedthrough of -135 dB, because the coupling is
       in the drawn wiring.
     - high
     - The core is drawn with S1 and S3 mirrored; feedthrough is judged on
       its extraction.
     - Row ``feedthrough`` on the extracted core; the core's own row
       ``hold_coupling``; planted fault ``layout_s1_contacts``; the model
       bench, whose coupling comes from the extraction, against the same
       transistors (row ``model_agreement``).
   * - R16
     - A loop of 30 MHz at 65 deg is still 0.8 mV off 45 ns after a late
       step.
     - high
     - 41 to 55 MHz of loop bandwidth over the corners.
     - Row ``settling`` with the late steps.
   * - R17
     - The VTRIM kick of the late step survives to the read.
     - high
     - DAC time constant at most 6 ns. The deviation at the read is still
       0.06 to 0.16 mV against the 0.05 mV budget. Two more attempts
       (``doc/failures.rst`` 1.13.1 and 1.13.2) showed that VTRIM takes
       back part of the output's settling tail, so the budget is out of
       reach without losing the settling row.
     - Rows ``settling`` and ``dac_time_constant``; row
       ``vtrim_deviation``, pending and out of reach.
   * - R18
     - Flatter pairs alone leave thd_mismatch failing.
     - high
     - Degeneration and a smaller mismatch current at DB together
       (bleeders), instead of a larger mirror whose pole would cost the
       phase margin.
     - Row ``thd_mismatch``; ``make thd-mismatch``.
   * - R19
     - The offset budget omitted the tail term.
     - medium
     - Tails of 400 um2; a 30-sample regression puts the mirror at 2.5 to
       3 mV, the tails at 1.1 mV a pair and the input devices at 0.6 to
       0.9 mV a pair (sigma).
     - Rows ``offset_untrimmed`` and ``offset_trimmed``.
   * - R20
     - Split tails raise the tail node at ss_cold.
     - medium
     - Tail saturation voltage 0.11 V at ss_cold.
     - ``benches/function.sp`` prints every tail's source-drain voltage at
       both ends.
   * - R21
     - A drawn 10 um finger couples 1.5 fF to its neighbour, about -48 dB
       on the hold node before cancellation.
     - medium
     - Input fingers carry metal1 only at their ends, S1 and S3 are
       mirrored; VIN couples 4.4 fF onto each hold node, matched within
       0.3 %.
     - Row ``feedthrough`` (extracted) and the core's row
       ``hold_coupling``.

3. Review of the amplifier repair
=================================

The repaired plan (split degenerated tails, bleeders, separate bias lines
PB, PL and NB, charge-cancelling dummies) was given with the specification
alone to a reviewer who had no part in it, who worked the cases below by
hand and with single-device runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N1
     - A late step changes the source-gate voltage of MB2 by 57 to 75 mV,
       and its 1.07 pF gate capacitance kicks VTRIM by about 50 mV; with
       the DAC at res high and cap high the estimate leaves 0.33 mV at the
       read, over the settling limit.
     - medium
     - None in the circuit: the settle bench, which loads the corner's
       resistor and capacitor skews, gives 0.13 to 0.14 mV of VTRIM
       deviation and at most 0.135 mV of settling error at ss_cold. The
       deviation still misses its own 0.05 mV budget.
     - Rows ``settling`` and ``vtrim_deviation`` at every corner.
   * - N2
     - With cap low the loop bandwidth rises 17 % and the zero gives less
       lead, so the 65.5 deg margin at fs_hot may fall under 60 deg.
     - medium
     - CC raised to 30 x 30 um and RZ lowered to about 1 kohm; 68 deg at
       fs_hot on the extracted core.
     - Rows ``phase_margin_track`` and ``phase_margin_hold``.
   * - N3
     - At ss_cold and VIN 0.65 V the tail source-drain voltage is about
       0.13 V against 0.115 V of saturation voltage.
     - low
     - None: no row fails, and the pairs cancel the common loss to first
       order.
     - ``benches/function.sp`` prints every tail node; the crossing run.
   * - N4
     - The PMOS half of the switches never conducts, and the switch time
       constant spread alone takes about -64 dBc at ss_hot with cap high.
     - low
     - None yet: the thd row meets -61.9 dBc there on the extracted core.
       A wider NMOS switch is the remedy if it is needed.
     - Row ``thd`` at ss_hot.

4. Findings of the model
========================

The Python model was built after the core was drawn. Its bench worked M1
and M2 below on the macro with the extracted core, and no block or budget of
the plan was changed, so no further review was held.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - The output noise in hold is 400 to 446 uV rms over the corners
       (estimate from .noise) against the plan's 80 uV for the amplifier
       and 60 uV for the DAC, so the model's SNDR at a near-Nyquist full
       scale is 49.8 to 50.7 dB against the 58 dB stretch goal. The
       bleeders, the mirror and MO lead.
     - low (stretch)
     - None in this release; recorded in ``doc/failures.rst`` 4.5.
     - Stretch row ``model_sndr``; ``make model-records``.
   * - M2
     - A replica switch at half the width of S1 leaves -61 to -62 dB of
       hold feedthrough, which the -60 dB limit lets through.
     - medium
     - Own rows at the plan's -80 dB cancellation target, on the
       transistors and on the model.
     - Rows ``feedthrough_target`` and ``model_feedthrough``; planted
       fault ``circuit_s3_narrow``.
   * - M3
     - Sample held at 0.25 V: S1's junctions see the held level, S3's VREF;
       the couplings differ and the own -80 dB target fails at ff_hot.
     - low (own)
     - None; rows name the mid-scale hold.
     - None; no bench holds off mid-scale.

5. Review of the plan for noise, power-down and the drawn macro
================================================================

The plan was extended with a noise budget, a power-down mode and the drawing
of every block, and was read once more with the specification and the
measured noise split. The findings below were worked by hand. Where the
cover is a part that is not built yet, the table says so, and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R22
     - The measured split at tt and at the worst corner (446 uV). Doubling
       the Miller capacitor gave only 372 uV, because the noise of the
       loads is referred through a low pair transconductance and a shelf
       between 100 and 200 MHz remained.
     - high
     - Less degeneration (about 0.97 kohm), degenerated bleeders, a smaller
       mirror current, input devices at L 1, CC 2.9 pF with RZ 0.42 kohm,
       filters on NB and PL (``doc/failures.rst`` 5). The built macro gives
       191 to 229 uV.
     - Own row ``output_noise`` at every corner, with the split printed by
       ``benches/hold_noise.sp``; stretch row ``model_sndr``;
       ``make noise-split``.
   * - R23
     - A top-level VIN route beside VTRIM couples into a node that the
       replica path does not protect, and no locked row sees the wiring
       between blocks.
     - high
     - The assembled macro becomes the only drawn cell of the main
       configuration; VTRIM is routed and shielded like the hold nodes.
     - Not built yet: the assembled macro and its planted top-level fault
       (``layout-macro`` in ``signoff/pending``).
   * - R24
     - Wake-up after power-down at ss_cold, with filtered bias lines that
       recover only on their branch current.
     - medium
     - The plan's first fix, filter capacitors that keep their charge, was
       built and dropped (``doc/failures.rst`` 7.1 and 7.2). The branch
       currents are 98 to 102 uA rather than 20 uA, so the lines recover in
       C times the swing over the current: at ss_cold PB in 0.17 us, NB in
       68 ns and PL in 48 ns.
     - Own row ``wake_time`` at every corner (``benches/powerdown.sp``);
       ``make crossings`` runs the same bench at the crossings.
   * - R25
     - The first noise table's groups did not add up, used -66 dBc of
       distortion where ss_hot measures -61.8 dBc, and gave the DAC 20 uV
       where the kT/C of its filter gives about 36 uV at 105 C.
     - medium
     - The budget carries 35 uV for the DAC; the bench prints the DAC's
       share (30 to 40 uV over the corners).
     - Own row ``output_noise``; its figure ``noise_trim_uv``.
   * - R26
     - ff_hot with PD high: a minimum-length PMOS that is off with 1.98 V
       across it leaks about 0.9 uA per 10 um, which a row at tt alone
       cannot see.
     - medium
     - Devices that see the full supply in power-down are long: the PMOS
       that the driver's power-down state leaves off with VDD across them
       (MP2, MPTRK1, MPDH4 and the PD gates at L 0.35), the bias switches at
       L 0.5 and the trim DAC's bit inverters at L 0.35. No header is
       needed, because the driver is held static in its hold state.
     - Own rows ``pd_current`` at tt and ``pd_current_corners`` at every
       corner; ``make crossings`` adds fs at 1.98 V and 105 C, where ML
       leaks most.
   * - R27
     - ss_hot, 4.69 MHz full scale: the held difference H1 - H2 already has
       -62.5 dBc, so the sampling front end, not the amplifier, sets the
       1.8 dB margin of the thd row.
     - medium
     - One sizing change of the switches, kept only if every row holds
       (``doc/failures.rst`` 1.14).
     - Row ``thd`` at every corner; the thd bench prints
       ``thd_hold_dbc``, the THD of H1 - H2 at the read.

6. Review of the quieter amplifier
==================================

The changed amplifier and bias plan (sizes, currents, filters and the
reasons for them) was given with the specification alone to a reviewer who
had no part in it. The reviewer worked the cases by hand from the kit's model
files and simulated nothing. Two faults were found, and the plan was fixed
before the macro was signed off. The reviewer also recomputed the offset
(7.7 mV at 3 sigma), the second harmonic of a 3-sigma part (-64 dBc), the
start-up of the filtered lines (NB to 1 mV in 285 ns of the 400 ns that the
benches allow) and the power (2.97 mW), and found them sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N5
     - ss_cold at 1.62 V: the PL diode (regular threshold, about 1.33 V of
       source-gate voltage) puts PL near 0.29 V, so the degenerated unit
       MN3 under it has about 0.04 V across it and leaves saturation; ML
       then runs near 565 uA. The first build measured PL at 0.33 V and ML
       at 567 uA.
     - medium
     - MDL and ML are pfet_01v8_lvt at the same sizes; PL now sits at
       0.78 V at ss_cold.
     - ``make crossings`` records the operating points; rows ``settling``,
       ``phase_margin_track`` and ``thd`` at ss_cold.
   * - N6
     - Fast NMOS at 105 C with resistors high (a crossing): DA near
       0.48 V, 0.26 V across the bleeder resistors and about 0.2 V of
       saturation voltage in a 20/1 unit leave almost no margin.
     - low
     - Bleeder units at 40/1 (saturation voltage 0.13 V hot); 0.08 V of
       margin at that crossing as built.
     - ``make crossings`` at ff_hot_hi and sf_hot; the DC loop gain that
       ``benches/pm.sp`` prints.

7. Review of the amplifier over mismatch
========================================

R28 came from short mismatch runs of the quieter amplifier at the hot
corners. The amplifier and bias cell were then changed (``doc/failures.rst``
6), and the changed plan was given with the specification alone to a
reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R28
     - 4.84 MHz full scale with mismatch, core extracted: 3 of 16 samples
       over -60 dBc at fs_hot (worst -58.3 dBc) and 2 of 30 at ff_hot,
       while H1 - H2 holds -63 dBc; DB - DA at mid-scale runs from
       -12.1 mV (ff_hot) to +9.3 mV (ss_cold), because PL follows a
       bleeder unit and the mirror carries the difference of the tails and
       the bleeders.
     - high
     - The split (``doc/failures.rst`` 6.1) put the bias cell and the
       mirror first. The PB reference now sees the tails' drain voltage
       through an input-device replica at VREF, the bias transistors are
       larger, the bleeder resistors twice as wide, and the mirror and MO
       run at half their density. A copy of the mirror's current for ML
       tracked DB - DA best but failed settling and noise (6.3).
     - Row ``thd_mismatch`` at tt and fs_hot; ``make thd-mismatch`` (30
       samples at tt, fs_hot and ff_hot); ``make mismatch-split``;
       ``db_da_mv`` printed by the function bench at every corner.

The reviewer rebuilt the amplifier and bias cell from the plan's size table
in a small ngspice deck of its own (ideal sources for the inputs, no
extracted core), used about four minutes of CPU, and found the following.
It also checked MD and MIR at ss_cold (MD 0.31 V across it against 0.12 V
of saturation voltage), the headroom at both ends of the input range, the
start-up from the supply ramp, the MD and MIR loop (poles near 13 and
200 MHz) and the power (about 3.2 mW), and found them sound.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - N7
     - The plan listed MC1 and MC2 as copies of PB at L 2 while MD, which
       sets PB, is at L 1; read that way, MC2 gives 78 to 84 uA in place of
       100 uA and DB - DA reaches -60 mV.
     - none
     - No change: MC1 and MC2 mirror the bench-current diode MR, which is
       at L 2 as well (40/2), not MD; the plan's table did not say so. At
       tt MC1 carries 50.2 uA, the NB diode 100.3 uA and MD 105.1 uA.
     - ``db_da_mv`` of the function bench at every corner; ``make
       crossings``.
   * - N8
     - The front end alone gives -63.1 dBc at fs_hot, so a 3-sigma
       mismatch term of 46.8 uV sigma reaches -60.1 dBc added in power and
       -56.5 dBc added in phase; a sigma from 16 samples is uncertain by
       about 18 %.
     - medium
     - The transient THD with mismatch decides, not the static sigma: 30
       samples at tt, fs_hot and ff_hot are recorded, and a larger mirror
       would cost the phase margin that the half-density mirror already
       spends (``doc/failures.rst`` 6.6).
     - ``make thd-mismatch``; row ``thd_mismatch`` at tt and fs_hot.
   * - N9
     - ff_hot at 1.98 V: PB sits at 1.0 V, so MIR (gate at 0.45 V) is in
       triode and TD stands 47 mV above a mid-scale tail node; the tails
       then run 0.16 % high, about 0.6 mV of DB - DA.
     - low
     - None needed; ff_hot is the corner where DB - DA is widest
       (-4.6 mV), and it is printed there.
     - ``db_da_mv`` at ff_hot.
   * - N10
     - The plan's settling and noise figures came from MO at 1300/1, and
       RZ drawn as 1.41/0.9 is about 0.49 kohm, not 0.55 kohm.
     - low
     - The schematic comment gives 0.49 kohm; the figures are taken from
       the sign-off run of the sizes as built.
     - Rows ``settling``, ``output_noise``, ``phase_margin_track`` and
       ``phase_margin_hold`` at every corner.
   * - N11
     - 239 uV of output noise alone caps the SNR at 55.4 dB, so a model
       that carries only the kT/C noise would overstate its SNDR.
     - low
     - None needed: the model's SNDR already adds the output noise in
       hold from ``.noise`` (``nyash/model.py``), and the stretch row
       prints it as unmet.
     - Stretch row ``model_sndr``.

8. Review of the power-down mode
================================

The power-down mode was given with the specification alone, as a written
plan of the circuit, the bench and its first results, to a reviewer who had
no part in it. The reviewer read the plan, ran single devices, the bias
switches and a simplified input stage in short ngspice decks of its own on
the kit (about 2 minutes of CPU, none of the Nyash netlists), and estimated
the rest. It checked the leakage table (reproduced), the headroom of the
mirror copies behind their switches at ss, 1.62 V and 0 C (MC2 gives
96.8 uA against 97.8 uA without its switch), the length of power-down, the
planted fault, VOUT in power-down, the minimum-length NMOS left on the
supply, the hold nodes, the sampling edge and a supply ramp with PD high (by
inspection), and found them sound. Its findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - P1
     - ss, 1.62 V, 0 C: the switch in front of CPL (PMOS 20/0.5, gate at
       VSS) has 0.24 to 116 Mohm for PL between 1.0 and 0.8 V, and the one
       in front of CNB up to 67 kohm, so in normal mode the filters were in
       effect off (single-device runs).
     - high
     - Both capacitors are back on their lines and discharge in power-down
       (``doc/failures.rst`` 7.1 and 7.2).
     - Own rows ``output_noise`` and ``wake_time``, rows
       ``phase_margin_track`` and ``phase_margin_hold`` at every corner.
   * - P2
     - The wake measurement compared each sample with the same-phase
       sample among the last eight of the run, so a macro that never woke
       passed (by reading the method).
     - high
     - The reference is the eight settled samples before PD rises
       (``doc/failures.rst`` 7.3).
     - ``tests/test_measure.py`` (a lasting shift and a dead output both
       fail); own row ``wake_time``.
   * - P3
     - The kept charge leaks away in 10 to 70 ms at 105 C, and the first
       bench put PD up 0.1 us after the supply ramp, before the macro had
       settled.
     - medium
     - No charge is kept, so the wake after any length of sleep is the one
       measured. The bench now reads eight settled samples from 0.7 to
       1.4 us before PD rises at 1.45 us. A supply ramp with PD high was
       not simulated.
     - Own row ``wake_time``.
   * - P4
     - The channel charge of the trim-side input device kicks VTRIM when
       the tails turn on; with a 50 kohm DAC source the kick takes 0.48 us
       to come back within 0.25 mV (simplified stage).
     - medium
     - No change: the DAC's source resistance is held under about 6 kohm
       by the own row ``dac_time_constant`` (at most 6 ns into about 1 pF),
       where the review's table gives under 0.17 us. The bench wakes at
       code 32, the middle of the string.
     - Own rows ``wake_time`` and ``dac_time_constant``; the powerdown
       bench at ff_hot_hi (resistors high) in ``make crossings``.
   * - P5
     - If the system withdraws IBIAS in power-down, the IBIAS line (about
       10 pF) recharges at 10 uA for about 0.75 us before the mirrors work,
       and the wake misses 1 us (estimate).
     - medium
     - The datasheet states that IBIAS must stay on in power-down, and that
       its 10 uA then flows from VDD through the reference diode. A wake
       with IBIAS withdrawn is not covered.
     - Datasheet section 5.2.
   * - P6
     - fs at 1.98 V and 105 C is not a locked corner, and ML leaks most
       there: about 2.3 uA against 2.1 uA at fs_hot (single device).
     - low
     - The corner fs_hot_hi joins ``make crossings``, which runs the
       powerdown bench there.
     - ``doc/records/crossings.txt``.
   * - P7
     - One alignment of PD against CLK, with PD falling on a CLK edge, and
       a current window of 1.45 clock periods.
     - low
     - PD now falls 20 ns into hold, and the current is averaged over
       whole clock periods between CLK falls. Other alignments were not
       run.
     - Own rows ``pd_current``, ``pd_current_corners`` and ``wake_time``.
   * - P8
     - The capacitor switches opened after the lines had started to move,
       which loses part of the kept charge.
     - low
     - No switches now (P1).
     - None needed.
