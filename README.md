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

The datasheet (doc/datasheet.rst) is the full statement of the design's figures, with one table of electrical characteristics for each netlist source (schematic, extracted layout, model), the noise, lock and power budgets block by block, the area, the crossings, the mismatch results and the curves. The following table summarises the specification's rows from the sign-off run of commit e3eb0d2 (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it), each at its worst corner.

| Row | Specification | Worst figure | Corner | Source |
| --- | --- | --- | --- | --- |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -16.3 dB | ff_cold | schematic |
| Noise figure, LNA and balun | at most 6 dB | 5.01 dB | ss_hot | schematic |
| Lock at the code's centre +-15 MHz, -50 dBm | at most 0.05 cycles of drift | 0.0011 | ss_hot | extracted core |
| FM-to-AM gain, -55 dBm | at least 0.3 mV/MHz | 0.51 mV/MHz | ff_cold | extracted core |
| Whole-circuit lock at -55 dBm | at most 0.05 cycles of drift | 0.0080 | ss_hot | extracted core |
| Baseband step for +1 MHz, right sign | at least 0.3 mV | 0.87 mV | tt only | extracted core |
| LO leakage into 50 ohm | at most -55 dBm | -92.6 dBm | tt | extracted core |
| LO leakage, 10 mismatch samples | at most -55 dBm | -92.03 dBm | tt | extracted core |
| Power at 1.8 V and 27 C | at most 12 mW | 4.87 mW | ff_cold | extracted core |
| Model step against the transistors | at most 2 dB | 0.67 dB | tt only | model |
| Drift at a fixed code, -20 to 70 C (stretch) | at most 3% | **6.3% (missed)** | ss_hot, ss_cold | extracted core |
| Sensitivity for a BER of 1e-3 (stretch) | at most -60 dBm | **none from -80 to -40 dBm (missed)** | every corner | model |

That run ended SIGNOFF PASS for the whole circuit (signoff/lirlock.toml, every binding row met at every corner and both planted circuit faults caught) and for each drawn cell, and SIGNOFF OPEN for the project's own design rows (signoff/design.toml), whose baseband noise and span at two crossings stand in signoff/pending. CI prints that list, which holds every item still missed, each with its best figure and the attempts made.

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

## 3. Schematics and symbols

Every leaf cell is an xschem sheet drawn with its devices placed by function and wired along the signal path, the loops and the local bias, with labels only for ports, supplies, nets that cross the sheet and the internal nets that the benches probe. Each cell also has a symbol (xschem/NAME.sym) whose pins follow the subcircuit's port order, so a user can place it in a sheet of their own. The sheets were redrawn from earlier grid sheets that had a label on every pin and no wire. The netlists that xschem writes from the drawn sheets were compared with those of the grid sheets (commit 4477bd7) after joining continuation lines, dropping comment lines and sorting, and they are identical for all six cells. LVS of the three drawn cells still matches, and each symbol, placed in a scratch sheet and netlisted, lists its nets in the subcircuit's order. The devices of ring_div and bias_dac are written in another order than before, and ngspice draws mismatch in device order, so the ten fixed-seed mismatch samples now fall differently from those of earlier runs (-92.03 to -94.03 dBm of leakage against -91.96 to -93.72 before).

## 4. Model

The chain model (lirlock/model.py) takes Adler's lock range, the block gains, the noise figure and the mixer's baseband noise (an estimate) from block runs at the same corner, made by the command benches model and ber through the netlists that sign-off gives them (lirlock/runs.py, bench/model/). Its method is described in section 7 of the datasheet. At tt its baseband step for a 1 MHz step at -55 dBm is 0.935 mV against the transistors' 0.866 mV from a whole-circuit run inside the same bench, an error of 0.67 dB (row model_agreement, at most 2 dB).

The model's -50 dBm lock range is compared with the swept edges of the whole circuit in the following table (ber bench of the run above, and `make lock-edges` as in section 5).

| Corner | Model | Transistors, swept | Difference |
| --- | --- | --- | --- |
| tt | 60.8 MHz | 64.2 MHz | -3.4 MHz |
| ss_hot | 36.4 MHz | 40.5 MHz | -4.1 MHz |
| ss_cold | 50.5 MHz | 53.8 MHz | -3.3 MHz |
| ff_cold | 131.2 MHz | 136.0 MHz | -4.8 MHz |

The swept edges read about 2 MHz late each, so the transistors' ranges are about 4 MHz wide of the static range. The demodulated BER has a floor of 0.30 to 0.40 at every input level, because the mixer's baseband noise (about 470 uV rms through the low-pass) is over twice the 0.2 mV that a 250 kHz deviation gives, and both the gain and the lock range grow with the tone. The stretch row sensitivity is therefore missed at every corner, and the bench prints its figure as infinite.

## 5. Crossings and lock edges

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

## 6. Use

The design builds and runs from the repository's root. `make` and `make test` do all the set-up on a fresh machine that carries the tools below: the Makefile makes its own Python environment in build/venv from requirements.txt and puts it first on PATH for everything it starts, the benches' Python included.

| Command | What it does |
| --- | --- |
| `make` | Makes the Python environment, netlists every leaf cell with xschem, draws the core cells with Magic and runs the whole circuit at the typical corner, printing lock (drift_cycles) and the demodulated step (step_mv) |
| `make test` | What CI runs: pytest, then `signoff run` whole on each configuration in signoff/ (the whole circuit and the GFSK pattern start first, beside the others), then the open items of signoff/pending |
| `make crossings` | Each block's shortest bench at the sixteen crossings |
| `make lock-edges` | Both edges of the -50 dBm lock range at each locked corner |
| `make plots RUN=DIR GFSK=DIR` | The datasheet's curves from the sign-off runs of signoff/lirlock.toml and signoff/gfsk.toml in those folders (build/signoff/lirlock and build/signoff/gfsk by default), a front-end sweep and, where `make lock-edges` has left it, the lock-edge printout |

The tools are ngspice, xschem, Magic, netgen, KLayout, Python 3 with its venv module, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. The Python packages numpy, pytest and matplotlib are pinned in requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN.

## 7. Run time

The CI run of commit c5f5f44, in a clean clone with nothing else on the machine, took 39 min 46 s (2386 s) of wall time on 8 cores, against the 30 minutes that CI aims at, and its benches ran for about 244 CPU-minutes. It gave every figure of the run of commit e3eb0d2 that the tables quote, to the printed digit. Two later quiet runs with the same figures, of commits 18aa18e and 4859050, took 39 min 12 s and 46 min 3 s, so the wall time also varies with the machine. That earlier run took 45 min 39 s, because other simulations shared the machine for part of it. Before the model's benches were added, three clean-clone runs took 25 min 26 s, 27 min 29 s and 30 min 10 s. The model bench and the four ber runs start only after the lock, chain and leak runs, and the model bench repeats a whole-circuit run of the chain's length, so they add about 10 to 15 minutes to the end of the run. The time of each bench in the run of commit c5f5f44, with every core busy and one thread for each ngspice run, is given in the following table.

| Bench | Time a run | Runs in CI |
| --- | --- | --- |
| model (command: chain run, ring, mixer, front and baseband runs) | 15.1 min | 1 |
| chain | 12.3 to 12.9 min | 4 |
| lock (one offset) | 9.7 to 10.5 min | 8 |
| ber (command: core run with its search, ring, mixer, front and baseband runs) | 8.1 to 8.6 min | 4 |
| leak | 3.3 to 4.1 min | 4 and 10 samples |
| power | 2.0 to 2.1 min | 4 |
| drift | 1.1 to 1.3 min | 4 |
| span | about 30 s | 9 |
| ring_div's own row | 3 to 4 s | 3 |
| s11, noise, baseband, shm and div_balun rows, planted faults | a few seconds each | 4 or 3 each |
| lock_edges (outside CI) | about 16 min | |

The code search runs in one transient that is paused at each code, has its code pins moved and is resumed, and every deck saves only its plotted vectors after its own reset, so a run holds 0.15 to 0.33 GB (Lirlock design failures, sections 6.7 and 6.8). The model's ring and mixer runs use an 8 ps step, twice the chain's, and the mixer run extrapolates each window's settled value, which halves its length (design failures 8.3).
