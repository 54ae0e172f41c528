# Lirlock

Lirlock is a 2.4 GHz injection-locked GFSK demodulator front end in SKY130, for the receiver of a wearable body-area-network sensor. It turns a GFSK carrier into a baseband voltage with no PLL. A cascode LNA feeds an active balun and a subharmonic mixer. The mixer's LO comes from a three-stage current-starved ring that is injection-locked at exactly half the input frequency by a tail device in one stage. In lock the divider's phase follows the input frequency by Adler's relation, and the mixer, acting as a phase detector at twice the LO, turns that phase into a DC step after a 2 MHz low-pass. A mirror bias with a 7-bit current DAC tunes the ring, and the tuning code is chosen at each corner from the ring's free-running frequency.

```
 RFIN --Lg 12n--+                        +-----------+   rfp/rfn  +-----------------+
                |  +-----+  rf   +-------+ balun     |----------->| shm  RF pair    |-- RC 2 MHz --> OUTP/OUTN
               [ ] | lna |---+-->|                   |            |      doubler    |
                Ls +-----+   |   +-------------------+            +-----------------+
                             |                                          ^ lop/lon
                             |   +-----------+  ring   +-----------+    |
                             +-->| ring_div  |-------->| div_balun |----+
                          inj    +-----------+         +-----------+
                                       ^ itune, iinj
 IREF, CODE[6:0] ------------> bias_dac (mirrors for every block)
```

## 1. Results

The figures below come from the sign-off run of commit 186cee4 (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it). The whole core is drawn: the ring divider (ring_div), the LO balun (div_balun) and the mixer (shm) are simulated as their capacitance-only extractions in every whole-circuit bench. The LNA, the RF balun and the bias stay schematic by design.

The specification's rows are given in the following table, worst value over the runs at each corner.

| Row | Specification | tt | ss_hot | ss_cold | ff_cold | Source |
| --- | --- | --- | --- | --- | --- | --- |
| S11, worst 2.40 to 2.48 GHz | at most -10 dB | -19.5 dB | -17.7 dB | -16.4 dB | -16.3 dB | schematic |
| Noise figure, LNA and balun | at most 6 dB | 4.02 dB | 5.01 dB | 3.82 dB | 3.12 dB | schematic |
| Lock at -15 / +15 MHz, -50 dBm (drift) | at most 0.05 cycles | 0.0004 / 0.0004 | 0.0011 / 0.0010 | 0.0008 / 0.0008 | 0.0001 / 0.0001 | extracted core |
| FM-to-AM gain, -55 dBm | at least 0.3 mV/MHz | 0.87 | 0.64 | 0.79 | 0.51 | extracted core |
| Whole-circuit lock, -55 dBm (drift) | at most 0.05 cycles | 0.0049 | 0.0080 | 0.0059 | 0.0023 | extracted core |
| Baseband step for +1 MHz (tt only) | at least 0.3 mV | 0.87 mV | | | | extracted core |
| LO leakage into 50 ohm | at most -55 dBm | -92.6 dBm | -96.2 dBm | -96.6 dBm | -93.2 dBm | extracted core |
| LO leakage, 10 mismatch samples at tt | at most -55 dBm | -91.96 to -93.72 dBm, every sample centred | | | | extracted core |
| Power at 1.8 V and 27 C | at most 12 mW | 4.57 mW | 4.34 mW | 4.34 mW | 4.87 mW | extracted core |
| Drift over -20 to 70 C at code 64 (stretch) | at most 3% | **5.9% (missed)** | **6.3% (missed)** | **6.3% (missed)** | **3.2% (missed)** | schematic bias, extracted core |
| Model step against transistors | at most 2 dB | not built | | | | model |
| Sensitivity for 1e-3 BER (stretch) | at most -60 dBm | not built | | | | model |

The code search centred the ring at every corner, with a centring error of 0.62, -1.44, -2.16 and 0.27 MHz at tt, ss_hot, ss_cold and ff_cold, and of -4.06 to 3.04 MHz over the ten mismatch samples (budget 5 MHz). The verdict of that run is SIGNOFF OPEN for the whole circuit and the project's design rows, and SIGNOFF PASS for each drawn cell. Every row that is missed or not built stands in signoff/pending with its reason, and CI prints that list. Of the specification's rows, only the model's agreement is open, because the model is not built yet, and the drift (a stretch row) is missed.

The FM-to-AM gain fell from 1.25 to 1.75 mV/MHz to 0.51 to 0.87 mV/MHz when the lock range was widened for the slow corners, because the gain falls as the range grows. It still meets the row, but it lies under the 1.2 mV/MHz that the demodulation budget assumes, and the baseband noise is far over its own budget, so the demodulated SNR is short at every corner.

The project's own rows (signoff/design.toml) hold the tuning span at the locked corners and at the crossings nearest 2.44 GHz, and the baseband noise budget, as the following table shows.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Crossings | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Twice the free-running frequency at code 0 | at most 2.35 GHz | 2.200 | 2.012 | 1.850 | 2.269 | ff_hot_low **2.461 (missed)**, ff_hot_high_x **2.385 (missed)** | extracted ring and LO balun |
| Twice the free-running frequency at code 127 | at least 2.54 GHz | 3.141 | 2.682 | 2.554 | 3.267 | ss_cold_low_x 2.558, ss_hot_low_x 2.685 | extracted ring and LO balun |
| Step per code near 2.44 GHz | at most 10 MHz | 7.94 | 5.04 | 5.03 | 8.60 | ff_hot_high 8.98 | extracted ring and LO balun |
| Baseband noise, 100 kHz to 1 MHz (estimate) | at most 36 nV/rtHz | **302 (missed)** | **309 (missed)** | **330 (missed)** | **282 (missed)** | | schematic mixer |

The baseband estimate still uses the mixer's schematic, because its per-device noise shares name the schematic's devices.

## 2. Drawn cells

The three cells of the core are drawn by Magic Tcl scripts in layout/, which share their placement procedures in layout/procs.tcl. Each has zero DRC errors and an LVS match, and each is signed off on its own row (signoff/ring_div.toml, signoff/shm.toml, signoff/div_balun.toml), as the following table shows for the run above.

| Cell | Area | Extracted wiring | Own row on the extraction, worst corner |
| --- | --- | --- | --- |
| ring_div | 1,040 um2 | 106 fF | twice the free-running frequency 1804 MHz at ss_hot (1750 to 3100 MHz) |
| shm | 10,886 um2 | 690 fF | filter pole 1.58 MHz at 2 pF and ss_hot (1.5 to 2.5 MHz) |
| div_balun | 155 um2 | 9.4 fF | LO swing 1085 mV at ss_hot (at least 870 mV) |
| core (sum of the three) | 12,080 um2 | | |

The three ring stages stand in equal columns with the loop on three metal2 tracks of equal length. The RF pair M5/M6 and the doubler pair M7/M8 are common-centroid with a dummy at each end, and RL and the filter resistors are split and interleaved. A planted layout fault (tests/faults/div_balun_missing_via.patch, a missing via to the LO balun's substrate ring) is caught by LVS. The plots doc/plots/ring_div.png, doc/plots/shm.png and doc/plots/div_balun.png are made by doc/plots/layout_png.py from the GDS that `make layout` writes.

The ring nodes carry about 6 fF of wiring each, twice the schematic's estimate, so the drawn ring runs 4.6 to 12.4% slower than its schematic with estimated wire loads, and 23 to 26% slower than its bare devices (Lirlock design failures, section 7.8). The DAC was re-centred on the extracted ring.

## 3. Crossings and lock edges

Each block's shortest bench was run at the sixteen crossings of process, supply, temperature and passives (`make crossings`, outside CI, on commit 186cee4). The results, failures included, are summarised in the following table.

| Block and bench | Result over the sixteen crossings | Misses |
| --- | --- | --- |
| LNA and RF balun, s11 and noise (schematic) | S11 -13.3 dB or better, NF 2.83 to 5.78 dB | none against the specification; NF is over the 5 dB budget at ss_hot_low (5.13), ss_hot_low_x (5.78) and ff_hot_low (5.11) |
| Mixer, filter pole at 0 and 2 pF (schematic) | 1.53 to 2.45 MHz | none |
| Ring, DAC and LO balun, span (extracted ring and LO balun) | code 0 at 1.85 to 2.46 GHz, code 127 at 2.55 to 3.39 GHz, LSB 9.0 MHz or less | code 0 above 2.35 GHz at ff_hot_low and ff_hot_low_x (2.461), ff_hot_high_x (2.385) and ff_hot_high (2.365), so no code centres the ring at the first two |

A swept-tone run of the whole circuit (`make lock-edges`, bench/lock_edges.spice at 20 MHz/us, which reads each edge about 2 MHz late) gives both edges of the -50 dBm lock range about the code's centre, on the extracted core. The tt, ss_hot and ss_cold sweeps ran on commit 4a307c2, whose schematics and layouts differ from those of commit 186cee4 only in the bias DAC's comments, and the ff_cold sweep ran on commit 186cee4. The results are given in the following table.

| Corner | Lower edge | Upper edge | Range | Budget |
| --- | --- | --- | --- | --- |
| tt | -31.8 MHz | +32.4 MHz | 64.2 MHz | 65 to 75 MHz |
| ss_hot | -20.2 MHz | +20.4 MHz | 40.5 MHz | 36 to 90 MHz, 18 MHz a side |
| ss_cold | -27.0 MHz | +26.7 MHz | 53.8 MHz | 36 to 90 MHz, 18 MHz a side |
| ff_cold | **-68.9 MHz** | **+67.1 MHz** | **136.0 MHz (missed)** | 36 to 90 MHz, 18 MHz a side |

At ff_cold the divider held lock to the end of a sweep started 10 MHz out, so that corner is swept from 50 MHz out. Every locked corner holds 18 MHz or more on each side, and rows lock_range and fm_gain are met there, but the range at ff_cold is over the 90 MHz ceiling and the range at tt is just under 65 MHz. The higher LNA gain and the cold temperature both widen the range at ff_cold (gm15 rises as 1/T in weak inversion), and nothing in the design holds either of them yet.

## 4. Use

The design builds and runs from the repository's root.

| Command | What it does |
| --- | --- |
| `make` | Netlists every leaf cell with xschem, draws the core cells with Magic and runs the whole circuit at the typical corner, printing lock (drift_cycles) and the demodulated step (step_mv) |
| `make test` | What CI runs: pytest, then `signoff run` whole on each configuration in signoff/, then the open items of signoff/pending |
| `make crossings` | Each block's shortest bench at the sixteen crossings |
| `make lock-edges` | Both edges of the -50 dBm lock range at each locked corner |

The tools are ngspice, xschem, Magic, netgen, KLayout, Python 3 with numpy and pytest (pinned in requirements.txt), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN.

## 5. Run time

The CI run of commit 186cee4 took 25 min 26 s (1526 s) of wall time on 8 cores, within the 30 minutes that CI aims at. Its benches ran for about 190 CPU-minutes in all. Two later clean-clone runs of commits with the same circuits took 27 min 29 s (38ac4af) and 30 min 10 s (3aee055), so the run sits at the 30-minute aim and one run missed it by 10 s. The lock runs (about 10 minutes each, eight of them) set most of the length. The time of each bench in that run, with every core busy and one thread for each ngspice run, is given in the following table.

| Bench | Time a run | Runs in CI |
| --- | --- | --- |
| chain | 11.6 to 12.2 min | 4 |
| lock (one offset) | 9.6 to 10.0 min | 8 |
| leak | 3.2 to 3.9 min | 4 and 10 samples |
| power | 105 to 116 s | 4 |
| drift | 52 to 56 s | 4 |
| span | 28 to 33 s | 9 |
| ring_div's own row | 3 to 4 s | 3 |
| s11, noise, baseband, shm and div_balun rows | about 1 s | 4 or 3 each |
| lock_edges (outside CI) | about 16 min | |

The code search runs in one transient that is paused at each code, has its code pins moved and is resumed, and every deck saves only its plotted vectors after its own reset, so a run holds 0.15 to 0.33 GB (Lirlock design failures, sections 6.7 and 6.8).
