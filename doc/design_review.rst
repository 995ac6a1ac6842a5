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
     - Tail saturation voltage at most 0.15 V (0.12 V as built, W/L 400/1).
     - ``benches/function.sp`` prints the tail source-drain voltage at
       VIN 0.65 V.
   * - R4
     - settle at tt. A full-scale step moves the tail of pair 2, whose VTRIM
       device draws about 70 fC through its gate and kicks VTRIM.
     - high
     - DAC output resistance times its filter capacitance at most 10 ns
       (2.4 ns at ss_hot as built).
     - ``benches/settle.sp`` prints ``vtrim_dev_mv`` at the read; row
       ``settling``; ``benches/trimdac.sp`` prints ``tau_ns`` and
       ``kick_mv``.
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
     - Tails of 400 um2 each, about 0.5 % sigma by area.
     - Row ``thd_mismatch`` (8 mismatch samples at tt, held to -60 dBc).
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
     - ``signoff/nyash_core.toml`` of kind analog once the core is drawn.
     - Not built yet, pending as ``core-layout``.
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
     - Tails sized for about 0.5 % sigma. The run showed a larger cause: a
       constant mismatch current at DB is divided by the pair
       transconductance, which falls at 0.2 V differential, and gives a
       second harmonic down to -43.7 dBc. Not fixed yet.
     - Row ``thd_mismatch``, listed in ``signoff/pending`` with its figures.
   * - C3
     - An overlapping or inverted HOLD passes every row, because nothing in
       the macro reads HOLD.
     - high
     - The function bench measures both gaps between TRK at the switch
       gates and HOLD at its pin.
     - Rows ``hold_gap_fall``, ``hold_gap_rise`` at every corner, and
       ``hold_gap_fall_fast_cold``, ``hold_gap_rise_fast_cold`` at ff,
       1.98 V and 0 C.
