# Nyash track-and-hold

Nyash is a track-and-hold hard macro on SKY130 at 1.8 V, the front end of a
10-bit, 10 MS/s telemetry converter that watches supply droop inside a
processor. It samples a single-ended input of 0.25 to 0.65 V onto a MIM hold
capacitor and holds it on a 2 pF load. Hold-mode feedthrough is cancelled by
a replica path: an equal second capacitor is reset to mid-scale in track and
receives the same coupling from the input through an always-off replica
switch, and a differential-difference amplifier subtracts the two. The
output offset is trimmed by a 6-bit voltage DAC set from pins.

```
 VIN ──┬──[S1]──┬── H1 ───────────┐
       │       CH1                 │ + pair 1 (B)
       └──[S3, off]──┐             │
 VREF ─────[S2]──────┴── H2 ───────┤ - pair 1 (A)
                    CH2            │         ┌── mirror ── 2nd stage ──┬── VOUT
 TRIM[5:0] ──[R-string DAC]── VTRIM ─────────┤ + pair 2 (B)  Miller CC  │   2 pF
 TRIM_LO, TRIM_HI                            │ - pair 2 (A) ◄───────────┘
 CLK ──[non-overlap driver]── TRK, TRK_B to S1 and S2; HOLD out
 IBIAS ──[bias]── PB to the tails and the output current source
```

## 1. Results

The figures below come from `signoff run signoff/nyash.toml` on the
schematic netlists (no layout is drawn yet), at the five locked corners
(tt; ss at 1.62 V, 0 and 105 C; ff at 1.98 V, 105 C; fs at 1.62 V, 105 C).
Noise is an estimate from `.noise`, because ngspice has no periodic noise
analysis. The table gives the typical figure, the worst over the corners
and the limit; the mismatch THD row is the project's own.

| Row | tt | Worst (corner) | Limit | Status |
|---|---|---|---|---|
| Held error over the input range | 5.62 mV | 7.40 mV (ff_hot) | 15 mV | met |
| Hold feedthrough, 5 MHz full scale | -135 dB | -119 dB (ff_hot) | -60 dB | met, schematic only |
| Held-sample THD, 4.84 MHz | -63.1 dBc | -45.9 dBc (fs_hot) | -60 dBc | missed at four corners |
| Held-sample THD with mismatch (8 samples) | -60.9 to -43.7 dBc | | -60 dBc | missed |
| Settling 40 ns after hold | 0.19 mV | 0.73 mV (ss_cold) | 0.25 mV | missed at three corners |
| Offset before trim, mean ± 3 sigma (30 samples) | -8.3 to 11.1 mV | | ±15 mV | met |
| Offset after trim, 1.62 to 1.98 V, 0 to 105 C (20 samples) | 0.77 mV worst | | 1.5 mV | met |
| Phase margin, track / hold | 95.3 / 95.3 deg | 86.6 / 87.2 deg (fs_hot) | 60 deg | met |
| Power | 1.71 mW | | 3.6 mW | met |
| kT/C noise at 105 C (estimate) | 69.5 uV | 72.7 uV (ff_hot) | 100 uV | met |
| Model agreement | | | 2 dB | model not built |

Rows that are not met stand in `signoff/pending` with their reasons, and CI
prints that list. The schematic feedthrough is far below the limit because
S1 and S3 are exact copies in the netlist; the specification judges
feedthrough on the extracted core, which is not drawn yet.

## 2. Getting started

The machine needs `ngspice`, `xschem`, the sky130A PDK under `$PDK_ROOT`
and the sign-off command `signoff`, which judges every figure. Only the last
line `SIGNOFF PASS` of a `signoff run` means signed off; `SIGNOFF OPEN`
means that every failure is on the pending list. Two commands do all the
set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make setup function` | installs the Python packages, netlists the cells and runs the function bench at tt |
| `make setup check` | the same set-up, the unit tests, then `signoff run` on every configuration in `signoff/` |

`make trim` runs the production trim on the typical netlist as the tester
would and records the chosen code in `runs/trim.txt`. `.ci/run` installs the
Debian packages that the Makefile uses and calls `make setup check`.

## 3. Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: nyash_core, nyash_amp, nyash_bias, nyash_driver, nyash_trimdac |
| `spice/nyash_th.spice` | the macro's top level |
| `benches/` | ngspice decks, one per bench, and the shared sources |
| `nyash/` | measurement code, sign-off post steps and the production trim tester |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | plan review table and design failures |

## 4. Timing and CPU

`.ci/run` in a fresh clone, with an empty HOME, took 12 min 51 s of wall
time and 96 CPU minutes on 8 cores. The trim bench costs about 110 s a
sample and a THD run about 160 s; sign-off spreads the samples of the two
mismatch rows over the cores.
