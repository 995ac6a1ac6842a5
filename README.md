# Nyash track-and-hold

Nyash is a track-and-hold hard macro on SKY130 at 1.8 V, the front end of a
10-bit, 10 MS/s telemetry converter that watches supply droop inside a
processor. It samples a single-ended input of 0.25 to 0.65 V onto a MIM hold
capacitor and holds it on a 2 pF load. Hold-mode feedthrough is cancelled by
a replica path: an equal second capacitor is reset to mid-scale in track and
receives the same coupling from the input through an always-off replica
switch, and a differential-difference amplifier subtracts the two. The
output offset is trimmed by a 6-bit voltage DAC set from pins. The pin PD
powers the macro down to its leakage with VOUT at VSS, and the macro wakes
within 1 us.

```
 VIN ──┬──[S1]──┬── H1 ───────────┐
       │       CH1                 │ + pair 1 (B)
       └──[S3, off]──┐             │
 VREF ─────[S2]──────┴── H2 ───────┤ - pair 1 (A)
                    CH2            │         ┌── mirror + bleeders ── 2nd stage ──┬── VOUT
 TRIM[5:0] ──[R-string DAC]── VTRIM ─────────┤ + pair 2 (B)        Miller CC, RZ  │   2 pF
 TRIM_LO, TRIM_HI                            │ - pair 2 (A) ◄─────────────────────┘
 CLK ──[non-overlap driver]── TRK, TRK_B to S1, S2 and the dummies; HOLD out
 IBIAS, VREF ──[bias]── PB to the split tails, PL to the output source, NB to the bleeders
 PD ──► bias, amplifier and driver: tails, bleeders and output source off, S1 and S2 open, HOLD low, VOUT to VSS
```

Each pair has split tails with a res_high_po resistor of about 1 kohm
between the two sources, which keeps its transconductance flat over the
0.2 V that it takes. Degenerated NMOS bleeders carry 350 of the 410 uA on
each mirror node, so the mirror's mismatch current and the noise of the
loads are small, and the filtered bias lines NB and PL keep their noise out
of the output. The mirror and the output device run at about 0.5 uA/um,
which keeps the mirror node low and away from the input devices' triode
edge at the bottom of the range. The tail bias reference sees the tails'
drain voltage through a replica input device gated by VREF, so the
mirror's share of the current, and with it DB against DA, holds over the
corners. Half-size dummies on TRK_B take back the switch charge so
that both hold nodes sit at the sampled level.

Every leaf block is drawn in Magic: the sampling core (switches,
capacitors, dummies, pairs, tails and resistors) in common centroid, the
amplifier, the bias cell, the switch driver and the trim DAC. Every figure
of the macro below is simulated with all five blocks extracted
(capacitance only) and joined by the SPICE top level, so the wiring inside
each block is seen and the wiring between blocks is not yet drawn.
`nyash/merge.py` merges parallel fingers and resistor bodies of each
extraction, and splits the trim DAC's couplings under 1 fF to VSS, because
its nets are static while the macro runs.

## 1. Results

The figures below come from one `signoff run signoff/nyash.toml` (through
`make setup check` in `.ci/run`, fresh clone of commit f175d40) at the five
locked corners (tt; ss at 1.62 V, 0 and 105 C; ff at 1.98 V, 105 C; fs at
1.62 V, 105 C), and the block rows from each block's own configuration in
the same run. Noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis. The table gives the typical figure, the worst over
the corners, the limit and the view: "blocks extracted" means the macro
with all five drawn blocks extracted and joined by the SPICE top level
(sign-off prints "configured netlists"), "block alone" a block's own
configuration on Magic's extraction with every finger, and "model" the
Python model with its parameters from block runs on the extracted macro at
the same corner. Rows marked own are the project's. `doc/datasheet.rst`
gives every figure with its run.

| Row | tt | Worst (corner) | Limit | Status | View |
|---|---|---|---|---|---|
| Held error over the input range | 2.97 mV | 4.53 mV (ff_hot) | 15 mV | met | blocks extracted |
| Hold feedthrough, 5 MHz full scale, sample held at mid-scale | -90.5 dB | -87.8 dB (fs_hot) | -60 dB (stretch -70 dB) | met, stretch met | blocks extracted |
| Hold feedthrough, cancellation target (own), sample held at mid-scale | -90.5 dB | -87.8 dB (fs_hot) | -80 dB | met | blocks extracted |
| Held-sample THD, 4.84 MHz | -69.8 dBc | -62.4 dBc (ss_hot) | -60 dBc | met | blocks extracted |
| Held-sample THD, 8 mismatch samples at tt and fs_hot (own) | -69.8 to -66.7 dBc | -61.5 dBc (fs_hot) | -60 dBc | met | blocks extracted |
| Held-sample THD, 30 mismatch samples at fs_hot (`make thd-mismatch`) | | -59.7 dBc (1 of 30) | -60 dBc | missed | core extracted, other blocks schematic (commit cd2f29e) |
| Settling 40 ns after hold | 0.002 mV | 0.042 mV (ss_hot) | 0.25 mV | met | blocks extracted |
| Offset before trim, mean ± 3 sigma (30 samples) | -7.36 to 3.25 mV |  | ±15 mV | met | blocks extracted |
| Offset after trim, 1.62 to 1.98 V, 0 to 105 C (20 samples) | 0.908 mV worst |  | 1.5 mV | met | blocks extracted |
| Phase margin, track / hold | 74.4 / 75.3 deg | 64.7 (fs_hot) / 66.7 deg (ff_hot) | 60 deg | met | blocks extracted |
| Power | 3.21 mW |  | 3.6 mW | met | blocks extracted |
| kT/C noise at 105 C (estimate from .noise) | 78.5 uV | 83.0 uV (fs_hot) | 100 uV | met | blocks extracted |
| Output noise in hold, 100 kHz to 10 GHz (own, estimate from .noise) | 204 uV | 229 uV (ff_hot) | 250 uV | met | blocks extracted |
| VTRIM deviation at the read (own) | 0.004 mV | 0.027 mV (ss_hot) | 0.05 mV | met | blocks extracted |
| Hold gaps, HOLD after TRK / TRK after HOLD (own) | 3.50 / 4.24 ns | 2.44 / 2.89 ns (ff_hot, 0 C) | 0.5 ns | met | blocks extracted |
| TRK fall at the switches / TRK to TRK_B crossing (own) | 22.2 / 9.0 ps | 29.3 (ss_hot) / 12.0 ps (ss_cold) | 50 ps | met | blocks extracted |
| DAC time constant (own) | 3.98 ns | 5.30 ns (ss_hot) | 6 ns | met | blocks extracted |
| Power-down supply current, IBIAS not counted (own) | 0.019 uA | 2.05 uA (fs_hot) | 1 uA at tt, 5 uA | met | blocks extracted |
| Wake time, PD fall to a settled sample (own) | 0.12 us | 0.22 us (ss_cold, ff_hot, fs_hot) | 1 us | met | blocks extracted |
| Core hold coupling, H1 - H2 (own), sample held at mid-scale | -90.5 dB | -88.0 dB (fs_hot) | -60 dB | met | core alone |
| Amplifier phase margin with the core's pairs (own) | 74.5 deg | 65.0 deg (fs_hot) | 60 deg | met | amplifier alone |
| Bias lines within 1 mV after PD falls (own) | 308 ns | 362 ns (ss_hot) | 500 ns | met | bias cell alone |
| Driver TRK fall at the switch gates (own) | 33.0 ps | 37.9 ps (fs_hot) | 50 ps | met | driver alone |
| DAC error over the 64 codes (own) | 0.0007 LSB | 0.0076 LSB (ss_hot) | 0.25 LSB | met | trim DAC alone |
| Model against transistor feedthrough, sample held at mid-scale | 0.295 dB | 0.802 dB (ss_cold) | 2 dB | met | model |
| Model feedthrough, cancellation target (own), sample held at mid-scale | -90.8 dB | -88.2 dB (fs_hot) | -80 dB | met | model |
| Model SNDR, 4.84 MHz full scale (stretch) | 56.4 dB | 54.8 dB (fs_hot) | 58 dB | missed | model |

Each block is drawn by its own Magic script and passes DRC with zero errors
and LVS in its own configuration. The areas are these:

| Block | Size | Area |
|---|---|---|
| nyash_core | 245.2 x 106.7 um | 26 165 um2 |
| nyash_amp | 152.5 x 70.8 um | 10 800 um2 |
| nyash_bias | 121.9 x 148.0 um | 18 044 um2 |
| nyash_driver | 64.4 x 28.1 um | 1 808 um2 |
| nyash_trimdac | 404.4 x 116.2 um | 46 998 um2 |
| total of the blocks | | 103 815 um2 |

Every row of the specification and every own row is met at the five
corners, with every block extracted. `signoff/pending`, which CI prints,
lists what is not built yet (the assembled macro with its LEF, and a
planted layout fault inside the amplifier, for which no slip was found
that passes DRC and LVS and moves a locked row; `doc/failures.rst` 8.7),
the 30-sample THD record at fs_hot (section 1.2) and the CI time, about a
minute over 30 minutes (section 4).

### 1.1 Modes

The macro has two modes, set by PD. IBIAS must stay on in both; its
10 uA flows from VDD through the bias reference diode and is not counted in
the power-down current.

| Block | Normal (PD low) | Power-down (PD high) |
|---|---|---|
| Switch driver | runs from CLK | static in its hold state; TRK low, TRK_B high, HOLD low |
| Bias | PB, PL and NB at their operating points | copies of IBIAS opened; PB and PL at VDD, NB at VSS |
| Amplifier | VOUT holds the sample | tails, bleeders and output source off; VOUT pulled to VSS |
| Trim DAC | VTRIM from TRIM5 to TRIM0 | unchanged, drawn from TRIM_LO and TRIM_HI |

Power-down per corner, from `benches/powerdown.sp` in the CI run above:
the supply current less the IBIAS pin current, averaged over two clock
periods from 1.05 us after PD rises, VOUT over the same time, and the time
from the PD fall to the read of the first sample from which every later one
is within 0.25 mV of the same-phase sample before power-down. PD falls
20 ns into hold, so the first sample after it is read at 0.12 us.

| Corner | Supply current | VOUT | Wake time | First sample's error |
|---|---|---|---|---|
| tt | 0.019 uA | 0.003 mV | 0.12 us | 0.03 mV |
| ss_cold | 0.019 uA | 0.000 mV | 0.22 us | 0.28 mV |
| ss_hot | 0.046 uA | 0.10 mV | 0.12 us | 0.13 mV |
| ff_hot | 0.76 uA | 1.8 mV | 0.22 us | 0.27 mV |
| fs_hot | 2.05 uA | 7.0 mV | 0.22 us | 0.27 mV |

With the blocks extracted the first sample after the wake misses the
0.25 mV band at ss_cold by 0.03 mV, where it met it with the blocks as
schematics (0.18 mV), so the wake time there is the second sample's.

At the hot corners nearly all of it is the leakage of the output source ML
(pfet_01v8_lvt 270/1) into the pull-down on VOUT: 2.02 uA at fs_hot in an
operating point of the power-down deck with PD held high, run once outside
CI with the blocks other than the core as schematics. At fs with 1.98 V
and 105 C, a crossing of `make crossings` run on that earlier view (commit
cd2f29e), it is 2.24 uA, and the wake time is 0.22 us at worst over the
crossings.

### 1.2 Distortion with mismatch

Held-sample THD with mismatch and DB - DA at a mid-scale input in track,
per corner. THD and DB - DA come from the CI run above, with every block
extracted. The 30 samples come from `make thd-mismatch` (seeds 1 to 30) on
an earlier view, with the core alone extracted and the other blocks as
schematics: fs_hot and ff_hot on commit cd2f29e, which has the circuit as
built, and tt on the design before the power-down devices were added
(commit 99a2145). They were not rerun with every block extracted.

| Corner | THD | 30 mismatch samples (sigma), earlier view | Over -60 dBc | DB - DA |
|---|---|---|---|---|
| tt | -69.8 dBc | -69.7 to -64.5 dBc (1.43 dB), before power-down | 0 of 30 | -0.85 mV |
| ss_cold | -63.7 dBc | not run | | +1.11 mV |
| ss_hot | -62.4 dBc | not run | | -2.43 mV |
| ff_hot | -65.7 dBc | -70.7 to -61.0 dBc (2.39 dB) | 0 of 30 | -3.76 mV |
| fs_hot | -63.1 dBc | -63.8 to -59.7 dBc (0.88 dB) | 1 of 30 | -1.02 mV |

In that record sample 16 gives -59.75 dBc at fs_hot, 0.25 dB over the
limit. The kit draws the mismatch of each device in netlist order, so any
change of the netlists, the extracted blocks included, gives each sample
new draws: the eight samples of the thd_mismatch row in the CI run give
-69.8 to -66.7 dBc at tt and -63.7 to -61.5 dBc at fs_hot, against -70.1
to -66.9 and -63.6 to -61.5 dBc with the blocks as schematics. The
30-sample miss stays listed in `signoff/pending` (`doc/failures.rst` 7.4)
until the record is rerun.

Before the amplifier and bias were changed for it, 16 samples at fs_hot
gave -63.0 to -58.4 dBc with 2 over the limit, and DB - DA ran from
-12.1 mV (ff_hot) to +9.3 mV (ss_cold). `make mismatch-split` gives each
device group its mismatch alone and shows the mirror's mismatch current as
the largest share of what is left (`doc/failures.rst` 6). DB - DA meets its
3 mV aim at tt, ss_cold, ss_hot and fs_hot and misses it by 0.8 mV at
ff_hot, where the balance was kept for the second harmonic at fs_hot. The
kit library that sign-off loads gives the res_high_po resistors and the
MIM capacitors their own local mismatch, so every mismatch sample holds it.

The output noise in hold is 194 to 229 uV over the corners (estimate from
`.noise`). The model's SNDR is 54.8 to 56.4 dB, still short of the 58 dB
stretch goal. In the core's extraction VIN couples 4.41 fF onto H1 and
4.42 fF onto H2. Four planted faults are caught in CI: `circuit_rz_long`
(RZ drawn and netlisted at 3.5 um, settling), `circuit_s3_narrow` (a
replica switch of half width, caught on the transistors and on the model's
own feedthrough estimate), `fault-powerdown` (the 100 uA copy into the NB
diode wired past its power-down switch in the schematic and the layout,
101 uA asleep at tt) and `layout_s1_contacts` (the core's coupling row).
The planted layout fault of the amplifier is not built: the slips tried
either fail LVS, which compares every resistor's length and width, or add
a few femtofarads where about 250 fF between DA and VOUT would be needed to
move the phase margin past its limit (`doc/failures.rst` 8.7).

Runs outside CI are recorded in `doc/records/` with the command that made
them. `make noise-split` records the output noise and its split at every
corner. Each block's shortest benches at the crossings of the
specification's ranges (`make crossings`: ss at 1.62 V and 0 C with res and
cap low, ff at 1.62 V and 105 C with res and cap high, sf at 1.62 V and
105 C, fs at 1.98 V and 0 C, fs at 1.98 V and 105 C) meet every row there
(worst THD -63.8 dBc, settling 0.029 mV, phase margin 66.0 deg, VTRIM
deviation 0.017 mV, power-down current 2.24 uA, wake time 0.22 us, core
coupling -88.2 dB), with DB - DA from -4.2 to +0.5 mV. The record lists the
row pd_current as missed at fs 1.98 V 105 C, because `signoff sim` applies
its 1 uA, which the specification sets at tt alone, at every corner that it
is given; the 5 uA of pd_current_corners is met there. `make model-records`
sweeps the model's SNDR and THD over frequency and amplitude and puts the
transistor feedthrough beside the model's from 1 to 20 MHz. None of these
records was rerun with every block extracted. The crossings and
`make thd-mismatch` at fs_hot and ff_hot were run on commit cd2f29e, with
the circuit as built, the core extracted and the other blocks as
schematics; `make thd-mismatch` at tt, `make mismatch-split`,
`make noise-split`, `make vtrim-attempts` and `make model-records` on the
design before the power-down devices were added (commit 99a2145).

## 2. Getting started

The machine needs `ngspice`, `xschem`, `magic`, `klayout`, the sky130A PDK
under `$PDK_ROOT` and the sign-off command `signoff`, which judges every
figure. Only the last line `SIGNOFF PASS` of a `signoff run` means signed
off; `SIGNOFF OPEN` means that every failure is on the pending list. Two
commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup function` | installs the Python packages, netlists the cells, draws and extracts every block, and runs the function bench at tt |
| `make setup check` | the same set-up, the layout, the unit tests, then `signoff run` on every configuration in `signoff/` |

`make trim` runs the production trim on the typical netlists (the core
extracted, as in sign-off) as the tester would and records the chosen code
in `runs/trim.txt`. `make thd-mismatch` (30 mismatch samples at tt,
fs_hot and ff_hot, or one corner with `make thd-mismatch-fs_hot` and the
like), `make mismatch-split` (the static second harmonic with
mismatch in one device group at a time), `make crossings`,
`make vtrim-attempts`, `make noise-split` and `make model-records` write the
long records in `doc/records/`, and each fails if a simulation fails.
`make plots` draws the datasheet's curves from the last `make signoff` and
`make model-records`. `.ci/run` installs the Debian packages that the
Makefile uses, runs `make setup function` and then `make setup check`, so a
README command that fails on a fresh clone fails CI.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: nyash_core, nyash_amp, nyash_bias, nyash_driver, nyash_trimdac |
| `spice/nyash_th.spice` | the macro's top level |
| `layout/` | one Magic script for each block and their shared drawing procedures (`common.tcl`); `make layout` builds them into `build/` |
| `benches/` | ngspice decks, one per bench, the model's block decks in `benches/model/`, the static-bow deck of the mismatch split (`bow.sp`), the shared sources and the configurations of the long records |
| `nyash/` | the Python model (`model.py`), its fits and command bench (`fit.py`, `modelbench.py`), the long model records (`sweep.py`), measurement code, sign-off post steps, the hold-noise split by device group (`noise.py`), the mismatch split by device group (`split.py`), the production trim tester, the merge of each extraction (`merge.py`) and the record writer |
| `signoff/` | sign-off configurations (the macro in `nyash.toml`, each drawn block in its own), the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves, the layout views and their generators, plan review table, design failures and records of long runs |

## 4. Timing and CPU

`.ci/run` in a fresh clone of commit f175d40, with an empty HOME, nothing
beside the clone and nothing else running on the machine, took 30 min 59 s of
wall time and 205 CPU minutes (202.7 user, 1.9 system) on 8 cores.
It ran `make setup function` and the 260 unit tests, and ended
`SIGNOFF PASS` for the macro (28 of 28 spec items in 22.3 minutes, 4 of
4 faults caught in 4.8 minutes), for the core and for each of the four
other blocks. By its run folders the THD bench takes 73 CPU minutes
(21 runs), the trim 48 (20 parts), the model 11, the power-down
bench 12, the DAC bench 5, the offset 6 and everything
else 13 minutes.

This is about a minute over the 30 minutes that the specification aims at
and at its 200 CPU minutes, and it stands in `signoff/pending`. With every
block extracted the first full sign-off took 30.5 minutes for the macro
alone, because the extracted DAC adds about 900 coupling capacitors to
every transient. Five steps were taken (`doc/failures.rst` 8.9): parallel
resistor bodies merged into one instance, the DAC's couplings under 1 fF
split to VSS (its nets are static while the macro runs), the THD bench at
a 1 ns step ceiling (THD reads 0.04 to 0.10 dB higher), the DAC bench's code
runs at a 2 ns ceiling, and the block configurations run side by side
after the macro's. `.ci/run` took 31 min 52 s and 202 CPU minutes after the
first two (commit bc0cb6c), 30 min 10 s and 190 CPU minutes after the third
(commit f7c607f), 33 min 22 s and 204.5 user CPU minutes after the fourth
(commit 0cbb98c) and 30 min 59 s after the fifth; the same benches take 10 to 15 %
longer from one run to the next on this machine. With the core alone
extracted (commit 3315cd2) it took 17 min 32 s and 116 CPU minutes.

The transient benches run on ngspice's KLU solver, which runs a THD bench
about twice as fast as the sparse solver with every core busy and gives the
same figures to four digits or more (THD within 0.04 dB at tt). The noise
benches keep the sparse solver, because KLU breaks `.noise`. Sign-off
spreads the corners and the samples of the mismatch rows over the cores.
