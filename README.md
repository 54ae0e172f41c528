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

The figures below come from the sign-off run of commit ba0e354 (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it). The mixer (shm) and the LO balun (div_balun) are drawn and simulated as their capacitance-only extractions in every whole-circuit bench. The ring divider is not drawn yet, so it is still simulated from its schematic, with estimated wire loads. The LNA, the RF balun and the bias stay schematic by design.

The specification's rows are given in the following table, worst value over the runs at each corner.

| Row | Specification | tt | ss_hot | ss_cold | ff_cold | Source |
| --- | --- | --- | --- | --- | --- | --- |
| S11, worst 2.40 to 2.48 GHz | at most -10 dB | -19.6 dB | -17.7 dB | -16.4 dB | -16.3 dB | schematic |
| Noise figure, LNA and balun | at most 6 dB | 4.06 dB | 5.09 dB | 3.87 dB | 3.13 dB | schematic |
| Lock at -15 / +15 MHz, -50 dBm (drift) | at most 0.05 cycles | 0.0056 / 0.0008 | **1.35 / 1.31 (missed)** | **0.97 / 0.98 (missed)** | 0.0001 / 0.0001 | extracted mixer and LO balun |
| FM-to-AM gain, -55 dBm | at least 0.3 mV/MHz | 1.75 | 1.27 | 1.74 | 1.25 | extracted mixer and LO balun |
| Whole-circuit lock, -55 dBm (drift) | at most 0.05 cycles | 0.0095 | 0.0169 | 0.0123 | 0.0047 | extracted mixer and LO balun |
| Baseband step for +1 MHz (tt only) | at least 0.3 mV | 1.75 mV | | | | extracted mixer and LO balun |
| LO leakage into 50 ohm | at most -55 dBm | -89.7 dBm | -92.9 dBm | -93.9 dBm | -88.5 dBm | extracted mixer and LO balun |
| LO leakage, 10 mismatch samples at tt | at most -55 dBm | -89.5 to -90.4 dBm in 9 samples, **no code in sample 8 (missed)** | | | | extracted mixer and LO balun |
| Power at 1.8 V and 27 C | at most 12 mW | 4.47 mW | 4.25 mW | 4.25 mW | 4.78 mW | extracted mixer and LO balun |
| Drift over -20 to 70 C at code 64 (stretch) | at most 3% | 6.7% | 7.2% | 7.2% | 3.4% | schematic |
| Model step against transistors | at most 2 dB | not built | | | | model |
| Sensitivity for 1e-3 BER (stretch) | at most -60 dBm | not built | | | | model |

The ring divider, the LNA, the RF balun and the bias are schematic in every row above. The code search centred the ring at every corner, with a centring error of -4.04, 1.35, 2.11 and -2.83 MHz at tt, ss_hot, ss_cold and ff_cold (budget 5 MHz).

The verdict of that run is SIGNOFF OPEN for the whole circuit and the project's design rows, and SIGNOFF PASS for each drawn cell (shm and div_balun). Every row that is missed or not built stands in signoff/pending with its reason, and CI prints that list. The rows missed are the lock range at the slow corners, one mismatch sample whose DAC step at a major carry exceeds two LSBs, and the model's agreement, which is not built yet.

The project's own rows (signoff/design.toml) hold the tuning span at the locked corners and at the crossings nearest 2.44 GHz, and the baseband noise budget, as the following table shows.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Crossings | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Twice the free-running frequency at code 0 | at most 2.35 GHz | 2.284 | 2.130 | 1.959 | 2.196 | ff_cold_low 2.297, ff_hot_low **2.480 (missed)** | schematic ring, extracted LO balun |
| Twice the free-running frequency at code 127 | at least 2.54 GHz | 3.223 | 2.800 | 2.637 | 3.360 | ss_cold_low_x 2.638, ss_hot_low_x 2.801 | schematic ring, extracted LO balun |
| Step per code near 2.44 GHz | at most 10 MHz | 8.16 | 5.36 | 5.00 | 9.73 | ff_hot_high **10.57 (missed)** | schematic ring, extracted LO balun |
| Baseband noise, 100 kHz to 1 MHz (estimate) | at most 36 nV/rtHz | **302 (missed)** | **309 (missed)** | **330 (missed)** | **282 (missed)** | | schematic |

## 2. Drawn cells

Two cells of the core are drawn by Magic Tcl scripts in layout/, each with zero DRC errors and an LVS match, and each signed off on its own row (signoff/shm.toml, signoff/div_balun.toml). The ring divider is the last cell of the core to be drawn.

| Cell | Area | Extracted wiring | Own row on the extraction, worst corner |
| --- | --- | --- | --- |
| shm | 10,886 um2 | 690 fF | filter pole 1.58 MHz at 2 pF and ss_hot (1.5 to 2.5 MHz) |
| div_balun | 155 um2 | 9.4 fF | LO swing 1085 mV at ss_hot (at least 870 mV) |

The RF pair M5/M6 and the doubler pair M7/M8 are common-centroid with a dummy at each end, and RL and the filter resistors are split and interleaved. A planted layout fault (tests/faults/div_balun_missing_via.patch, a missing via to the LO balun's substrate ring) is caught by LVS. The plots doc/plots/shm.png and doc/plots/div_balun.png are made by doc/plots/layout_png.py from the GDS that `make layout` writes.

## 3. Crossings and lock edges

Each block's shortest bench was run at the sixteen crossings of process, supply, temperature and passives (`make crossings`, outside CI, on the commit above). The results, failures included, are summarised in the following table.

| Block and bench | Result over the sixteen crossings | Misses |
| --- | --- | --- |
| LNA and RF balun, s11 and noise | S11 -13.4 dB or better, NF 2.86 to 5.87 dB | none against the specification; NF is over the 5 dB budget at ss_hot_low (5.24), ss_hot_low_x (5.87), ff_hot_low (5.18) and ss_hot_high_x (5.05) |
| Mixer, filter pole at 0 and 2 pF | 1.53 to 2.45 MHz | none |
| Ring, DAC and LO balun, span | code 0 at 1.96 to 2.48 GHz, code 127 at 2.64 to 3.50 GHz | ff_hot_low and ff_hot_low_x: code 0 at 2.48 GHz, so no code centres the ring; ff_hot_high and ff_hot_high_x: LSB 10.6 MHz |

A swept-tone run of the whole circuit (`make lock-edges`, bench/lock_edges.spice at 20 MHz/us, which reads each edge about 2 MHz late) was run at tt only, on the commit above. Its upper edge is at +17.9 MHz from the code's centre. The lower-edge run was killed by the machine's memory limit, because it ran beside the CI run and ngspice kept the search transients in memory, so it gave no figure. The slow corners were not swept. At ss_hot and ss_cold the lock rows above show the range to be under 30 MHz, so the budget of 65 to 75 MHz at tt and 36 to 90 MHz at every corner is missed.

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

The CI run of the commit above took 44 min (2638 s) of wall time and 273 CPU-minutes on 8 cores, over the 30 minutes that CI aims at. For about 35 of those minutes two lock-edge runs shared the machine. The CPU of one run of each bench at tt, timed alone with `signoff sim ... -j 1`, is given in the following table.

| Bench | CPU at tt | Runs in CI |
| --- | --- | --- |
| chain | 13.5 min | 4 |
| lock (both offsets) | 14 min each under full load, about 6 min alone | 8 |
| leak | 7.5 min before the search step grew to 8 ps | 4 and 10 samples |
| lock_edges (outside CI) | about 10 min | |
| power | 96 s | 4 |
| drift | 42 s | 4 |
| span | 25 s | 9 |
| s11, noise, baseband | 2 to 4 s | 4 each |

The extracted mixer carries 690 fF of wiring on many nodes, which slows every whole-circuit transient. The causes and what would shorten the run are in Lirlock design failures, section 6.7.
