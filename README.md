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

The datasheet (doc/datasheet.rst) is the full statement of the design's figures, with one table of electrical characteristics for each netlist source (schematic, extracted layout, model), the noise, lock and power budgets block by block, the area, the crossings, the mismatch results and the curves. The following table summarises the specification's rows and the project's demodulation rows from the sign-off run of commit a3b413a (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it), each at its worst corner. The runs of commits f00ba9f and f300803 gave every figure the same.

| Row | Limit | Worst figure | Corner | Source |
| --- | --- | --- | --- | --- |
| S11, 2.40 to 2.48 GHz | at most -10 dB | -14.3 dB | ff_cold | schematic |
| Noise figure, LNA and balun | at most 6 dB | 4.32 dB | ss_hot | schematic |
| Lock at the code's centre +-15 MHz, -50 dBm | at most 0.05 cycles of drift | 0.0005 | ss_hot | extracted core |
| Same lock, ss, 1.62 V, 70 C, resistors and capacitors low (project) | at most 0.05 cycles of drift | 0.0014 | ss_hot_low_x | extracted core |
| FM-to-AM gain, -55 dBm | at least 0.3 mV/MHz | 0.79 mV/MHz | ff_cold | extracted core |
| Whole-circuit lock at -55 dBm | at most 0.05 cycles of drift | 0.0078 | ss_hot | extracted core |
| Baseband step for +1 MHz, right sign | at least 0.3 mV | 1.41 mV | tt only | extracted core |
| LO leakage into 50 ohm | at most -55 dBm | -89.1 dBm | ff_cold | extracted core |
| LO leakage, 10 mismatch samples | at most -55 dBm | -89.37 dBm | tt | extracted core |
| Power at 1.8 V and 27 C | at most 12 mW | 4.77 mW | ff_cold | extracted core |
| Model step against the transistors | at most 2 dB | 0.14 dB | tt only | model |
| Drift at a fixed code, -20 to 70 C (stretch) | at most 3% | 2.23% | ss_hot | extracted core |
| Sensitivity for a BER of 1e-3 (stretch) | at most -60 dBm | **none from -80 to -40 dBm (missed)** | every corner | model |
| Front-end SNR, 0.101 G / e_n (project) | at least 2 | **0.25 (missed)** | ff_cold | model, mixer noise an estimate |
| Baseband noise, 100 kHz to 1 MHz (project) | at most 36 nV/rtHz | **330 nV/rtHz (missed)** | ss_cold | schematic mixer, estimate |
| Model step against the chain's, every corner (project) | within 2 dB | -0.65 dB | ff_cold | model and extracted core |
| Start-up tail before the chain's step (project) | at most 2% of the step | 0.35% | ss_cold | extracted core |
| GFSK eye, model against the transistors (project) | within 2 dB | 0.02 dB | tt only | model and extracted core |

That run ended SIGNOFF OPEN for the whole circuit (signoff/lirlock.toml) only on the front-end SNR, whose item stands in signoff/pending, with every binding row of the specification met at every corner, the drift row met, and both planted circuit faults caught. It ended SIGNOFF PASS for the GFSK configuration (signoff/gfsk.toml), for each drawn cell and for the crossing configuration (signoff/crossing.toml), which holds the lock row at ss, 1.62 V, 70 C with the resistors and capacitors at their low corner, and SIGNOFF OPEN for the project's own design rows (signoff/design.toml) only on the baseband noise. On nominal circuits, twice the ring's free-running frequency is 2.27 GHz or lower at code 0 and 2.56 GHz or higher at code 127 at every crossing, but a mismatch sample can miss a band edge at the extreme crossings (Lirlock datasheet, section 9). CI prints signoff/pending, which holds every item still missed, each with its best figure and the attempts made.

Stage 1's own starving device M4 is 1.2 um wide, so that the injection device M15 carries enough of stage 1's fall to hold lock 15 MHz to either side of the code's centre at ss, 1.62 V, 70 C with the resistors and capacitors at their low corner, where the tone at M15's gate is 14% less than at ss_hot (Lirlock design failures, section 5.40). The front end still cannot receive data, because the mixer's own baseband noise is two to four times the signal at every input level (section 4.1).

## 2. Drawn cells

The three cells of the core are drawn by Magic Tcl scripts in layout/, which share their placement procedures in layout/procs.tcl. Each has zero DRC errors and an LVS match, and each is signed off on its own row (signoff/ring_div.toml, signoff/shm.toml, signoff/div_balun.toml), as the following table shows for the run above.

| Cell | Area | Extracted wiring | Own row on the extraction, worst corner |
| --- | --- | --- | --- |
| ring_div | 927 um2 | 96 fF | twice the free-running frequency 1951 MHz at ss_hot (1750 to 3100 MHz) |
| shm | 10,886 um2 | 690 fF | filter pole 1.58 MHz at 2 pF and ss_hot (1.5 to 2.5 MHz) |
| div_balun | 155 um2 | 9.4 fF | LO swing 1085 mV at ss_hot (at least 870 mV) |
| core (sum of the three) | 11,968 um2 | | |

The three ring stages stand in equal columns with the loop on three metal2 tracks of equal length. The RF pair M5/M6 and the doubler pair M7/M8 are common-centroid with a dummy at each end, and RL and the filter resistors are split and interleaved. A planted layout fault (tests/faults/div_balun_missing_via.patch, a missing via to the LO balun's substrate ring) is caught by LVS. The plots doc/plots/ring_div.png, doc/plots/shm.png and doc/plots/div_balun.png are made by doc/plots/layout_png.py from the GDS that `make layout` writes.

The ring is drawn with its injection path (M15 and its diode M16 at L 0.15 um, stage 1's own starving device M4 at 1.2 um and C1 at 5 x 5 um) in the same columns, with zero DRC errors and an LVS match. The ring nodes carry about 6 fF of wiring each, twice the schematic's estimate, so the drawn ring runs 4.6 to 12.4% slower than its schematic with estimated wire loads, and 23 to 26% slower than its bare devices (Lirlock design failures, section 7.8). The DAC was re-centred on the extracted ring.

## 3. Schematics and symbols

Every leaf cell is an xschem sheet drawn with its devices placed by function and wired along the signal path, the loops and the local bias, with labels only for ports, supplies, nets that cross the sheet and the internal nets that the benches probe. Each cell also has a symbol (xschem/NAME.sym) whose pins follow the subcircuit's port order, so a user can place it in a sheet of their own. The sheets were redrawn from earlier grid sheets that had a label on every pin and no wire. The netlists that xschem writes from the drawn sheets were compared with those of the grid sheets (commit 4477bd7) after joining continuation lines, dropping comment lines and sorting, and they are identical for all six cells. LVS of the three drawn cells still matches, and each symbol, placed in a scratch sheet and netlisted, lists its nets in the subcircuit's order. The devices of ring_div and bias_dac are written in another order than before, and ngspice draws mismatch in device order, so the ten fixed-seed mismatch samples now fall differently from those of earlier runs (-92.03 to -94.03 dBm of leakage against -91.96 to -93.72 before).

## 4. Model and demodulation

The chain model (lirlock/model.py) takes Adler's lock range, the block gains, the noise figure and the mixer's baseband noise (an estimate) from block runs at the same corner, made by the command benches model and ber through the netlists that sign-off gives them (lirlock/runs.py, bench/model/). Its method is described in section 7 of the datasheet. The model divides Adler's locked phase by the ring's phase division, which an ideal divide-by-two ring reads as exactly 2 and the drawn ring as 1.94 to 1.96. At tt its step for +1 MHz at -55 dBm is 1.424 mV against the transistors' 1.402 mV from a whole-circuit run inside the same bench, an error of 0.14 dB (row model_agreement, at most 2 dB). The chain bench steps at 1.6 us, once the start-up tail before its step has fallen under 0.4% of the step at every corner, and the model's step at the chain's own conditions is held within 2 dB of the chain's at every corner, as the following table shows (chain and ber benches of the run above).

| Corner | Chain step | Model step | Difference | 3.56 A sin(theta) / L | Phase division |
| --- | --- | --- | --- | --- | --- |
| tt | 1.408 mV | 1.424 mV | 0.10 dB | 1.373 mV/MHz | 1.945 |
| ss_hot | 1.062 mV | 1.091 mV | 0.23 dB | 1.064 mV/MHz | 1.957 |
| ss_cold | 1.244 mV | 1.329 mV | 0.57 dB | 1.292 mV/MHz | 1.958 |
| ff_cold | 0.786 mV | 0.730 mV | -0.65 dB | 0.701 mV/MHz | 1.949 |

The gfsk bench (signoff/gfsk.toml) runs the whole circuit at tt, after its code search, with a fixed 1 Mb/s GFSK pattern (BT 0.5, h 0.5, bits 10101110001010, the middle twelve judged) at -55 dBm as a PWL phase on the tone, noiseless. Its eye at the best sampling instant is 0.596 mV with a swing of 0.633 mV and the right polarity, each sample a mean over 16 LO periods, because the single pole leaves LO ripple at OUTP - OUTN. The model's eye for the same bits is 0.598 mV, 0.02 dB above it. The run holds an 8 ps step.

The model's -50 dBm lock range is compared with the swept edges of the whole circuit in the following table (ber bench of the run above, and `make lock-edges` on the same circuits as in section 5).

| Corner | Model | Transistors, swept | Difference |
| --- | --- | --- | --- |
| tt | 56.1 MHz | 59.4 MHz | -3.3 MHz |
| ss_hot | 38.1 MHz | 41.8 MHz | -3.7 MHz |
| ss_cold | 51.7 MHz | 55.0 MHz | -3.3 MHz |
| ff_cold | 110.6 MHz | 113.9 MHz | -3.3 MHz |

The swept edges read about 2 MHz late each, so the transistors' ranges are 3 to 4 MHz wide of the static range.

### 4.1 Front-end SNR

The front end can demodulate only where its SNR, 0.101 G / e_n with G the FM-to-AM gain in mV/MHz and e_n the mixer's baseband noise density in uV/rtHz, is 2 or more. The following table gives it at each corner (ber bench of the run above, the model's G and the noise from the same run, an estimate), with the BER floor of the front end alone and behind the data slicer's planned 0.7 MHz pole.

| Corner | G | e_n | SNR | BER at -60 / -40 dBm, front end alone | Behind the planned slicer pole |
| --- | --- | --- | --- | --- | --- |
| tt | 1.50 mV/MHz | 310 nV/rtHz | 0.46 | 0.24 / 0.26 | 0.12 / 0.14 |
| ss_hot | 1.10 mV/MHz | 311 nV/rtHz | 0.35 | 0.31 / 0.31 | 0.20 / 0.20 |
| ss_cold | 1.32 mV/MHz | 333 nV/rtHz | 0.40 | 0.29 / 0.28 | 0.17 / 0.17 |
| ff_cold | 0.66 mV/MHz | 295 nV/rtHz | 0.25 | 0.39 / 0.37 | 0.32 / 0.29 |

The raised LNA load and the lighter RF balun bring 1.31 to 1.39 times more RF to the mixer's pair than the circuits of commit a83a29d did, so A rises by as much, while C1 at 5 x 5 um cancels the raised tone at M15's gate. G falls as the lock range widens, and M4 at 1.2 um, which holds lock at ss, 1.62 V, 70 C with low passives, widens it. The LNA cannot give much more, because the rf node holds about 190 fF, and above about 650 ohm of load its cascode device leaves saturation (Lirlock design failures, sections 2.7 to 2.9).

The mixer's RF pair passes its own gate noise to the output at gm RL but the RF only at gm RL times half the tail's 2f depth, and its flicker noise is 65 to 78% of e_n (26 to 27 nV/rtHz referred to its gates). Both A and the lock range grow with the tone, so no input level beats the floor. A folded PMOS pair was tried first and was 2.4 times quieter per mV of A, but it lost 2.4 to 5 times of A (design failures, section 4.12), so it was not kept. The switching mixer that moves the RF device's baseband noise to 2.44 GHz is written up with its budget and a first trial (Lirlock switching mixer plan), and is not built.

## 5. Crossings and lock edges

Each block's shortest bench was run at the sixteen crossings of process, supply, temperature and passives (`make crossings`, outside CI). The LNA, balun and mixer rows come from commit 6aa06c2, whose LNA, balun and mixer are those of the run above, and the ring's row from the circuits of commit a3b413a. The results, failures included, are summarised in the following table.

| Block and bench | Result over the sixteen crossings | Misses |
| --- | --- | --- |
| LNA and RF balun, s11 and noise (schematic) | S11 -11.5 dB or better, NF 2.54 to 4.71 dB | none |
| Mixer, filter pole at 0 and 2 pF (schematic) | 1.53 to 2.45 MHz | none |
| Ring, DAC and LO balun, span (extracted ring and LO balun) | code 0 at 1.87 to 2.27 GHz, code 127 at 2.56 to 3.30 GHz, LSB 8.91 MHz or less | the LSB is over the 8.5 MHz budget at the fast corners (8.62 MHz at ff_cold, 8.91 MHz at ff_hot_high) |

A swept-tone run of the whole circuit (`make lock-edges`, bench/lock_edges.spice at 20 MHz/us, which reads each edge about 2 MHz late) gives both edges of the -50 dBm lock range about the code's centre, on the extracted core, and the front_rf deck gives the small-signal tone at M15's gate at -50 dBm for the range per mV there. The sweeps (the runs of `make lock-edges`, made in pieces) ran on the circuits of commit a3b413a at the four locked corners and at ss, 1.62 V, 70 C with the resistors and capacitors at their low corner (ss_hot_low_x), where the tone at M15's gate is 14% less than at ss_hot; the results are given in the following table against the budget of 45 to 80 MHz (52 to 62 MHz at tt), each side 22.5 MHz or more, and a largest-over-smallest ratio of 1.75.

| Corner | Lower edge | Upper edge | Range | Tone at M15's gate (AC, schematic) | Range per mV at the gate |
| --- | --- | --- | --- | --- | --- |
| tt | -29.2 MHz | +30.3 MHz | 59.4 MHz | 9.77 mV | 6.08 MHz |
| ss_hot | **-20.7 MHz** | **+21.1 MHz** | **41.8 MHz (missed)** | 9.10 mV | 4.59 MHz |
| ss_cold | -27.4 MHz | +27.6 MHz | 55.0 MHz | 9.70 mV | 5.67 MHz |
| ff_cold | -57.4 MHz | +56.5 MHz | **113.9 MHz (missed)** | 10.47 mV | 10.88 MHz |
| ss_hot_low_x | **-17.9 MHz** | **+18.4 MHz** | **36.3 MHz (missed)** | 7.79 mV | 4.65 MHz |

The range at tt is inside its window of 52 to 62 MHz, but ss_hot is under the floor of 45 MHz with each side under 22.5 MHz, ff_cold is over the ceiling of 80 MHz, and the largest range is 2.72 times the smallest at the locked corners, against 1.75 (3.14 with ss_hot_low_x). The range per mV at M15's gate still differs by 1.92 between ff_cold and ss_cold, both at -20 C, because the share of the period in which M15 conducts falls where itune is large, and that share moves the range more than gm15 / I15 does (Lirlock design failures, sections 5.29 to 5.36). At ss_hot_low_x the LNA's poly load and C1 at their low corner leave 14% less tone at M15's gate than at ss_hot, and M4 at 1.2 um gives M15 enough of stage 1's fall to hold lock 15 MHz to either side there (row lock_range_low_x of signoff/crossing.toml, design failures 5.40). Rows lock_range and fm_gain are met at every locked corner. The fast corners are swept from 20 MHz out, because their sides reach 55 MHz, and the others from 10 MHz out. The sweeps at the ss and ff crossings of both temperatures are given in the datasheet, section 8.

## 6. Use

The design builds and runs from the repository's root. `make` and `make test` do all the set-up on a fresh machine that carries the tools below: the Makefile makes its own Python environment in build/venv from requirements.txt and puts it first on PATH for everything it starts, the benches' Python included.

| Command | What it does |
| --- | --- |
| `make` | Makes the Python environment, netlists every leaf cell with xschem, draws the core cells with Magic and runs the whole circuit at the typical corner, printing lock (drift_cycles) and the demodulated step (step_mv) |
| `make test` | What CI runs: pytest, then `signoff run` whole on each configuration in signoff/ (the whole circuit and the GFSK pattern start first, beside the others), then the open items of signoff/pending |
| `make crossings` | Each block's shortest bench at the sixteen crossings |
| `make lock-edges` | Both edges of the -50 dBm lock range at the locked corners, at the ss and ff crossings of both temperatures and at ss_hot_low_x, the tone at M15's gate, the range per mV there and the budget's misses |
| `make plots RUN=DIR GFSK=DIR` | The datasheet's curves from the sign-off runs of signoff/lirlock.toml and signoff/gfsk.toml in those folders (build/signoff/lirlock and build/signoff/gfsk by default), a front-end sweep and, where `make lock-edges` has left it, the lock-edge printout |

The tools are ngspice, xschem, Magic, netgen, KLayout, Python 3 with its venv module, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. The Python packages numpy, pytest and matplotlib are pinned in requirements.txt. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN.

## 7. Run time

The CI run of commit a3b413a, in a clean clone, took 40 min 34 s of wall time on 8 cores and about 295 CPU-minutes, inside the 45 minutes that CI aims at. The ring's span at the sixteen crossings and the front_rf runs, outside CI and at the lowest scheduling priority, shared the machine for about half of that time. The CI run of commit f00ba9f, whose circuits and benches give the same figures, took 43 min 9 s with nothing else on the machine, and that of commit f300803, which changed only documents, 42 min 4 s, also alone, with every figure the same. The whole circuit's configuration runs on six cores and the GFSK configuration on two, both from the start, with the other configurations beside them on one core; the crossing configuration's two lock runs, about 17 minutes in all, end well before the whole circuit's. The time of each bench in that run, one thread for each ngspice run, is given in the following table.

| Bench | Time a run | Runs in CI |
| --- | --- | --- |
| gfsk (whole circuit, 13 us of GFSK at an 8 ps step) | 33.2 min | 1 |
| model (command: chain run, ring, mixer, front and baseband runs) | 13.2 and 14.2 min | 2 (whole circuit and GFSK configurations) |
| chain | 11.3 to 11.8 min | 4 |
| lock (one offset) | 7.9 to 9.0 min | 8, and 2 in the crossing configuration |
| ber (command: core run with its search, ring, mixer, front and baseband runs) | 7.3 to 8.0 min | 4 |
| leak | 2.8 to 3.3 min | 4 and 10 samples |
| power | 1.5 to 1.7 min | 4 |
| drift | 0.9 to 1.1 min | 4 |
| span, baseband and the drawn cells' own rows | seconds to two minutes each | 9, 4 and 3 each |
| s11, noise and the planted faults | a few seconds each | 4 each |
| lock_edges (outside CI) | 12 to 20 min | |

The chain bench steps at 1.6 us instead of 1.2 us, which added about 18% to its runs. The code search runs in one transient that is paused at each code, has its code pins moved and is resumed, and every deck saves only its plotted vectors after its own reset, so a run holds 0.15 to 0.33 GB (Lirlock design failures, sections 6.7 and 6.8). The model's ring and mixer runs use an 8 ps step, twice the chain's, and the mixer run extrapolates each window's settled value, which halves its length (design failures 8.3).
