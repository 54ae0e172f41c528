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

The datasheet (doc/datasheet.rst) is the full statement of the design's figures, with one table of electrical characteristics for each netlist source (schematic, extracted layout, model), the noise, lock and power budgets block by block, the area, the crossings, the mismatch results and the curves. The following table summarises the specification's rows and the project's demodulation rows from the sign-off run of commit a83a29d (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it), each at its worst corner. The same run of commit 79553f5, whose circuits, benches and configurations are those of a83a29d, gave every figure again to the printed digit.

| Row | Limit | Worst figure | Corner | Source |
| --- | --- | --- | --- | --- |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -16.3 dB | ff_cold | schematic |
| Noise figure, LNA and balun | at most 6 dB | 5.01 dB | ss_hot | schematic |
| Lock at the code's centre +-15 MHz, -50 dBm | at most 0.05 cycles of drift | 0.0011 | ss_hot | extracted core |
| FM-to-AM gain, -55 dBm | at least 0.3 mV/MHz | 0.50 mV/MHz | ff_cold | extracted core |
| Whole-circuit lock at -55 dBm | at most 0.05 cycles of drift | 0.0080 | ss_hot | extracted core |
| Baseband step for +1 MHz, right sign | at least 0.3 mV | 0.88 mV | tt only | extracted core |
| LO leakage into 50 ohm | at most -55 dBm | -92.6 dBm | tt | extracted core |
| LO leakage, 10 mismatch samples | at most -55 dBm | -92.03 dBm | tt | extracted core |
| Power at 1.8 V and 27 C | at most 12 mW | 4.87 mW | ff_cold | extracted core |
| Model step against the transistors | at most 2 dB | 0.41 dB | tt only | model |
| Drift at a fixed code, -20 to 70 C (stretch) | at most 3% | **6.3% (missed)** | ss_hot | extracted core |
| Sensitivity for a BER of 1e-3 (stretch) | at most -60 dBm | **none from -80 to -40 dBm (missed)** | every corner | model |
| Front-end SNR, 0.101 G / e_n (project) | at least 2 | **0.16 (missed)** | ff_cold | model, mixer noise an estimate |
| Baseband noise, 100 kHz to 1 MHz (project) | at most 36 nV/rtHz | **330 nV/rtHz (missed)** | ss_cold | schematic mixer, estimate |
| Model step against the chain's, every corner (project) | within 2 dB | 0.87 dB | ss_hot | model and extracted core |
| Start-up tail before the chain's step (project) | at most 2% of the step | 0.58% | ss_hot | extracted core |
| GFSK eye, model against the transistors (project) | within 2 dB | 0.23 dB | tt only | model and extracted core |

That run ended SIGNOFF OPEN for the whole circuit (signoff/lirlock.toml) only on the front-end SNR, whose item stands in signoff/pending, with every binding row of the specification met at every corner and both planted circuit faults caught. It ended SIGNOFF PASS for the GFSK configuration (signoff/gfsk.toml) and for each drawn cell, and SIGNOFF OPEN for the project's own design rows (signoff/design.toml), whose baseband noise and span at two crossings stand in signoff/pending. CI prints that list, which holds every item still missed, each with its best figure and the attempts made.

The front end demodulates a GFSK pattern through the transistors (section 4), but it cannot yet receive data, because the mixer's own baseband noise is three to six times the signal at every input level (section 4.1).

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

## 4. Model and demodulation

The chain model (lirlock/model.py) takes Adler's lock range, the block gains, the noise figure and the mixer's baseband noise (an estimate) from block runs at the same corner, made by the command benches model and ber through the netlists that sign-off gives them (lirlock/runs.py, bench/model/). Its method is described in section 7 of the datasheet. The model divides Adler's locked phase by the ring's phase division, which an ideal divide-by-two ring reads as exactly 2 and the drawn ring as 1.94 to 1.96. At tt its step for +1 MHz at -55 dBm is 0.907 mV against the transistors' 0.866 mV from a whole-circuit run inside the same bench, an error of 0.41 dB (row model_agreement, at most 2 dB). The chain bench steps at 1.6 us, once the start-up tail before its step has fallen under 0.6% of the step at every corner, and the model's step at the chain's own conditions is held within 2 dB of the chain's at every corner, as the following table shows (chain and ber benches of the run above).

| Corner | Chain step | Model step | Difference | 3.56 A sin(theta) / L | Phase division |
| --- | --- | --- | --- | --- | --- |
| tt | 0.877 mV | 0.907 mV | 0.29 dB | 0.885 mV/MHz | 1.960 |
| ss_hot | 0.766 mV | 0.847 mV | 0.87 dB | 0.824 mV/MHz | 1.947 |
| ss_cold | 0.888 mV | 0.979 mV | 0.85 dB | 0.953 mV/MHz | 1.956 |
| ff_cold | 0.504 mV | 0.480 mV | -0.44 dB | 0.461 mV/MHz | 1.936 |

The gfsk bench (signoff/gfsk.toml) runs the whole circuit at tt, after its code search, with a fixed 1 Mb/s GFSK pattern (BT 0.5, h 0.5, bits 10101110001010, the middle twelve judged) at -55 dBm as a PWL phase on the tone, noiseless. Its eye at the best sampling instant is 0.372 mV with a swing of 0.395 mV and the right polarity, each sample a mean over 16 LO periods, because the single pole leaves 0.28 mV of LO ripple at OUTP - OUTN. The model's eye for the same bits is 0.382 mV, 0.23 dB above it. The run holds an 8 ps step and took 43 minutes. A run of the same deck at 4 ps, outside CI on the same circuits, moved the eye by 0.19%.

The model's -50 dBm lock range is compared with the swept edges of the whole circuit in the following table (ber bench of the run above, and `make lock-edges` as in section 5).

| Corner | Model | Transistors, swept | Difference |
| --- | --- | --- | --- |
| tt | 61.0 MHz | 64.2 MHz | -3.2 MHz |
| ss_hot | 36.8 MHz | 40.5 MHz | -3.7 MHz |
| ss_cold | 50.7 MHz | 53.8 MHz | -3.1 MHz |
| ff_cold | 131.2 MHz | 136.0 MHz | -4.8 MHz |

The swept edges read about 2 MHz late each, so the transistors' ranges are about 4 MHz wide of the static range.

### 4.1 Front-end SNR

The front end can demodulate only where its SNR, 0.101 G / e_n with G the FM-to-AM gain in mV/MHz and e_n the mixer's baseband noise density in uV/rtHz, is 2 or more. The following table gives it at each corner (ber bench of the run above, the model's G and the noise from the same run, an estimate), with the BER floor of the front end alone and behind the data slicer's planned 0.7 MHz pole.

| Corner | G | e_n | SNR | BER at -60 / -40 dBm, front end alone | Behind the planned slicer pole |
| --- | --- | --- | --- | --- | --- |
| tt | 0.90 mV/MHz | 310 nV/rtHz | 0.30 | 0.33 / 0.33 | 0.25 / 0.24 |
| ss_hot | 0.85 mV/MHz | 311 nV/rtHz | 0.27 | 0.34 / 0.34 | 0.26 / 0.26 |
| ss_cold | 1.00 mV/MHz | 332 nV/rtHz | 0.30 | 0.32 / 0.33 | 0.23 / 0.24 |
| ff_cold | 0.48 mV/MHz | 295 nV/rtHz | 0.16 | 0.40 / 0.40 | 0.35 / 0.35 |

The mixer's RF pair passes its own gate noise to the output at gm RL but the RF only at gm RL times half the tail's 2f depth, and its flicker noise is 65 to 78% of e_n (26 to 27 nV/rtHz referred to its gates, against about 4 mV of differential RF there at -55 dBm). Both A and the lock range grow with the tone, so no input level beats the floor. A folded PMOS pair was tried first and was 2.4 times quieter per mV of A, but it lost 2.4 to 5 times of A, which would take the FM-to-AM gain at ff_cold under the specification's 0.3 mV/MHz (Lirlock design failures, section 4.12), so it was not kept. The switching mixer that moves the RF device's baseband noise to 2.44 GHz is written up with its budget and a first trial (Lirlock switching mixer plan), and is not built. Its budget reaches about 3.1 nV/rtHz per mV of A against the 2.8 that an SNR of 2 at tt asks for, and its margin rests on the 2f drive at its switches.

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

The CI run of commit 79553f5, in a clean clone with nothing else on the machine, took 54 min 45 s of wall time on 8 cores and 350 CPU-minutes, against the 45 minutes that CI aims at, which is a miss. The run of commit a83a29d took 53 min 33 s and 331 CPU-minutes. The whole circuit's configuration runs on six cores and the GFSK configuration on two, both from the start, with the other configurations beside them on one core. Sign-off starts the whole circuit's runs in the order of its rows, so the model bench and the four ber runs, whose rows come last, started only 34 to 36 minutes in, and the whole circuit's configuration ended last while the GFSK configuration had ended at about 46 minutes. The time of each bench in the run of commit 79553f5, with every core busy and one thread for each ngspice run, is given in the following table.

| Bench | Time a run | Runs in CI |
| --- | --- | --- |
| gfsk (whole circuit, 13 us of GFSK at an 8 ps step) | 45.5 min | 1 |
| model (command: chain run, ring, mixer, front and baseband runs) | 16.9 min | 2 (whole circuit and GFSK configurations) |
| chain | 16.1 to 16.5 min | 4 |
| lock (one offset) | 11.2 to 12.2 min | 8 |
| ber (command: core run with its search, ring, mixer, front and baseband runs) | 9.5 to 9.9 min | 4 |
| leak | 3.5 to 4.6 min | 4 and 10 samples |
| power | 2.2 to 2.8 min | 4 |
| drift | 0.9 to 1.2 min | 4 |
| span, baseband and the drawn cells' own rows | seconds to half a minute each | 9, 4 and 3 each |
| s11, noise and the planted faults | a few seconds each | 4 each |
| lock_edges (outside CI) | about 16 min | |

The chain bench steps at 1.6 us instead of 1.2 us, which added about 18% to its runs. The code search runs in one transient that is paused at each code, has its code pins moved and is resumed, and every deck saves only its plotted vectors after its own reset, so a run holds 0.15 to 0.33 GB (Lirlock design failures, sections 6.7 and 6.8). The model's ring and mixer runs use an 8 ps step, twice the chain's, and the mixer run extrapolates each window's settled value, which halves its length (design failures 8.3).
