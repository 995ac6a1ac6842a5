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
that both hold nodes sit at the sampled level. The
sampling core (switches, capacitors, dummies, pairs, tails and resistors) is
drawn in Magic in common centroid; every figure of the macro below is
simulated with that core extracted (capacitance only, parallel fingers
merged by `nyash/merge.py`) and the other blocks as schematics.

## 1. Results

The figures below come from one `signoff run signoff/nyash.toml` (through
`make setup check` in `.ci/run`, fresh clone of commit 3315cd2) at the five
locked corners (tt; ss at 1.62 V, 0 and 105 C; ff at 1.98 V, 105 C; fs at
1.62 V, 105 C), and the core's own row from
`signoff run signoff/nyash_core.toml` on Magic's extraction. Noise is an
estimate from `.noise`, because ngspice has no periodic noise analysis. The
table gives the typical figure, the worst over the corners, the limit and
the view: "core extracted" means the macro with the drawn core extracted and
the other blocks as schematics (sign-off labels these rows "on the
schematic", because some blocks are schematics), and "model" the Python
model with its parameters from block runs on that macro at the same corner.
Rows marked own are the project's. `doc/datasheet.rst` gives every figure
with its run.

| Row | tt | Worst (corner) | Limit | Status | View |
|---|---|---|---|---|---|
| Held error over the input range | 2.67 mV | 4.19 mV (ff_hot) | 15 mV | met | core extracted |
| Hold feedthrough, 5 MHz full scale | -90.5 dB | -87.8 dB (fs_hot) | -60 dB (stretch -70 dB) | met, stretch met | core extracted |
| Hold feedthrough, cancellation target (own) | -90.5 dB | -87.8 dB (fs_hot) | -80 dB | met | core extracted |
| Held-sample THD, 4.84 MHz | -69.9 dBc | -62.6 dBc (ss_hot) | -60 dBc | met | core extracted |
| Held-sample THD, 8 mismatch samples at tt and fs_hot (own) | -70.1 to -66.9 dBc | -61.5 dBc (fs_hot) | -60 dBc | met | core extracted |
| Held-sample THD, 30 mismatch samples at fs_hot (`make thd-mismatch`) | | -59.7 dBc (1 of 30) | -60 dBc | missed | core extracted |
| Settling 40 ns after hold | 0.006 mV | 0.025 mV (ff_hot) | 0.25 mV | met | core extracted |
| Offset before trim, mean ± 3 sigma (30 samples) | -7.61 to 4.03 mV |  | ±15 mV | met | core extracted |
| Offset after trim, 1.62 to 1.98 V, 0 to 105 C (20 samples) | 0.886 mV worst |  | 1.5 mV | met | core extracted |
| Phase margin, track / hold | 74.2 / 75.2 deg | 64.1 (fs_hot) / 66.1 deg (ff_hot) | 60 deg | met | core extracted |
| Power | 3.21 mW |  | 3.6 mW | met | core extracted |
| kT/C noise at 105 C (estimate from .noise) | 78.7 uV | 83.2 uV (fs_hot) | 100 uV | met | core extracted |
| Output noise in hold, 100 kHz to 10 GHz (own, estimate from .noise) | 212 uV | 239 uV (ff_hot) | 250 uV | met | core extracted |
| VTRIM deviation at the read (own) | 0.003 mV | 0.019 mV (ss_hot) | 0.05 mV | met | core extracted |
| Power-down supply current, IBIAS not counted (own) | 0.019 uA | 2.05 uA (fs_hot) | 1 uA at tt, 5 uA | met | core extracted |
| Wake time, PD fall to a settled sample (own) | 0.12 us | 0.22 us (ff_hot, fs_hot) | 1 us | met | core extracted |
| Core hold coupling, H1 - H2 (own, core alone) | -90.5 dB | -88.0 dB (fs_hot) | -60 dB | met | extracted, every finger |
| Model against transistor feedthrough | 0.283 dB | 0.796 dB (ss_cold) | 2 dB | met | model |
| Model feedthrough, cancellation target (own) | -90.8 dB | -88.1 dB (fs_hot) | -80 dB | met | model |
| Model SNDR, 4.84 MHz full scale (stretch) | 56.1 dB | 54.6 dB (fs_hot) | 58 dB | missed | model |

Every row of the specification and every own row is met at the five
corners. `signoff/pending`, which CI prints, lists the parts of the plan
that are not built yet (the drawing of the amplifier, bias cell, driver and
trim DAC, and of the assembled macro) and the one mismatch sample of the
30-sample record at fs_hot that misses the THD limit (section 1.2).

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
| tt | 0.019 uA | 0.003 mV | 0.12 us | 0.16 mV |
| ss_cold | 0.019 uA | 0.000 mV | 0.12 us | 0.18 mV |
| ss_hot | 0.045 uA | 0.09 mV | 0.12 us | 0.10 mV |
| ff_hot | 0.76 uA | 1.9 mV | 0.22 us | 0.42 mV |
| fs_hot | 2.05 uA | 7.3 mV | 0.22 us | 0.45 mV |

At the hot corners nearly all of it is the leakage of the output source ML
(pfet_01v8_lvt 270/1) into the pull-down on VOUT: 2.02 uA at fs_hot in an
operating point of the power-down deck with PD held high, run once outside
CI on the same netlists (schematic blocks, core extracted). At fs with 1.98 V and 105 C, a crossing of
`make crossings`, it is 2.24 uA, and the wake time is 0.22 us at worst
over the crossings.

### 1.2 Distortion with mismatch

Held-sample THD with mismatch and DB - DA at a mid-scale input in track,
per corner. THD and DB - DA come from the CI run above, the 30 samples from
`make thd-mismatch` (seeds 1 to 30, core extracted): fs_hot and ff_hot on
the design as built, tt on the design before the power-down devices were
added (commit 99a2145). At fs_hot one sample of 30 misses -60 dBc.

| Corner | THD | 30 mismatch samples (sigma) | Over -60 dBc | DB - DA |
|---|---|---|---|---|
| tt | -69.9 dBc | -69.7 to -64.5 dBc (1.43 dB), before power-down | 0 of 30 | -1.4 mV |
| ss_cold | -63.6 dBc | not run | | +0.5 mV |
| ss_hot | -62.6 dBc | not run | | -3.0 mV |
| ff_hot | -65.9 dBc | -70.7 to -61.0 dBc (2.39 dB) | 0 of 30 | -4.3 mV |
| fs_hot | -63.2 dBc | -63.8 to -59.7 dBc (0.88 dB) | 1 of 30 | -1.6 mV |

Sample 16 gives -59.75 dBc at fs_hot, the worst sample at fs_hot and at
ff_hot in both records, where it gave -61.19 dBc before the power-down
devices were added. The kit draws the mismatch of each device in netlist
order, so the new devices of the amplifier and bias cell shift the draws of
the bias cell and every block after it. Run outside CI at fs_hot with the
same seeds, the bias cell without its two copy switches gives -59.91 dBc,
and without the switches and without the VOUT pull-down, which restores
the old draws of the bias cell, -60.87 dBc. So about 0.9 dB of the change
comes from a new draw of the bias cell and about 0.3 dB from the rest of
the change. The limit is missed at this sample, and the miss is listed in
`signoff/pending` (`doc/failures.rst` 7.4). The eight samples of the
thd_mismatch row in the CI run give -70.1 to -66.9 dBc at tt and -63.6 to
-61.5 dBc at fs_hot.

Before the amplifier and bias were changed for it, 16 samples at fs_hot
gave -63.0 to -58.4 dBc with 2 over the limit, and DB - DA ran from
-12.1 mV (ff_hot) to +9.3 mV (ss_cold). `make mismatch-split` gives each
device group its mismatch alone and shows the mirror's mismatch current as
the largest share of what is left (`doc/failures.rst` 6). DB - DA meets its
3 mV aim at tt, ss_cold and fs_hot, is at it at ss_hot and misses it by
1.3 mV at ff_hot, where the balance was kept for the second harmonic at
fs_hot. The kit library that sign-off loads gives the res_high_po resistors
and the MIM capacitors their own local mismatch, so every mismatch sample
holds it.

The output noise in hold is 202 to 239 uV over the corners (estimate from
`.noise`). The model's SNDR is 54.6 to 56.1 dB, still short of the 58 dB
stretch goal. The core passes DRC with zero errors and matches its
schematic in LVS; VIN couples 4.41 fF onto H1 and 4.42 fF onto H2 in the
extraction. Four planted faults are caught in CI: `circuit_rz_long`
(settling), `circuit_s3_narrow` (a replica switch of half width, caught on
the transistors and on the model's own feedthrough estimate),
`fault-powerdown` (the 100 uA copy into the NB diode wired past its
power-down switch, 101 uA asleep at tt) and `layout_s1_contacts` (the
core's coupling row).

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
transistor feedthrough beside the model's from 1 to 20 MHz. The crossings
and `make thd-mismatch` at fs_hot and ff_hot were run on the design as
built; `make thd-mismatch` at tt, `make mismatch-split`, `make noise-split`,
`make vtrim-attempts` and `make model-records` on the design before the
power-down devices were added (commit 99a2145).

## 2. Getting started

The machine needs `ngspice`, `xschem`, `magic`, `klayout`, the sky130A PDK
under `$PDK_ROOT` and the sign-off command `signoff`, which judges every
figure. Only the last line `SIGNOFF PASS` of a `signoff run` means signed
off; `SIGNOFF OPEN` means that every failure is on the pending list. Two
commands do all the set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup function` | installs the Python packages, netlists the cells, draws and extracts the core, and runs the function bench at tt |
| `make setup check` | the same set-up, the layout, the unit tests, then `signoff run` on every configuration in `signoff/` |

`make trim` runs the production trim on the typical netlists (the core
extracted, as in sign-off) as the tester would and records the chosen code
in `runs/trim.txt`. `make thd-mismatch` (30 mismatch samples at tt,
fs_hot and ff_hot), `make mismatch-split` (the static second harmonic with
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
| `layout/nyash_core.tcl` | the core's Magic script (`make layout` builds it into `build/`) |
| `benches/` | ngspice decks, one per bench, the model's block decks in `benches/model/`, the static-bow deck of the mismatch split (`bow.sp`), the shared sources and the configurations of the long records |
| `nyash/` | the Python model (`model.py`), its fits and command bench (`fit.py`, `modelbench.py`), the long model records (`sweep.py`), measurement code, sign-off post steps, the hold-noise split by device group (`noise.py`), the mismatch split by device group (`split.py`), the production trim tester, the finger merge of the extraction and the record writer |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its curves and their generators, plan review table, design failures and records of long runs |

## 4. Timing and CPU

`.ci/run` in a fresh clone of commit 3315cd2, with an empty HOME, nothing
beside the clone and nothing else running on the machine, took 17 min 32 s
of wall time and 116 CPU minutes (114.7 user, 0.9 system) on 8 cores. It
ran `make setup function` and the 245 unit tests, and ended `SIGNOFF PASS`
for the macro (28 of 28 spec items in 13.3 minutes, 4 of 4 faults caught in
3.0 minutes) and for the core. The same run of commit 8cd49f2, which
changes only schematic comments, gave the same figures in 19 min 47 s and
130 CPU minutes. By the run folders of the first, the THD bench takes 49
CPU minutes (21 runs), the trim 25 (20 parts), the power-down bench 7, the
model 6, the DAC bench 4, the offset 4 and everything else 8 minutes.

The transient benches run on ngspice's KLU solver. With the sparse solver
the same design took 35 min 49 s and 250 CPU minutes (commit e175a3e,
spec items in 29.7 minutes), over the 30 minutes that the specification
aims at. A THD run at tt alone takes 1.6 minutes on KLU against
2.1 minutes on the sparse solver, and in the two CI runs, with every core
busy, a THD run took 2.3 minutes on average against 5.0 minutes. Single runs give the same figures on both solvers
to four digits or more, except THD, which moves by 0.04 dB at tt. The noise
benches keep the sparse solver, because KLU breaks `.noise`. The whole
`make thd-mismatch` (90 THD runs) took about 60 minutes and
`make model-records` about 10 minutes on 8 cores with the sparse solver.
Sign-off spreads the corners and the samples of the mismatch rows over the
cores.
