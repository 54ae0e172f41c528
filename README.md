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

Every figure below comes from the sign-off run of commit 4985be0 (`signoff run signoff/lirlock.toml` in a clean clone, as CI runs it), on the schematic. The cells do not carry estimated wire-load capacitors yet, so the figures lack that loading. The rows that the specification holds on the extracted core are shown on the schematic, because the core is not drawn yet. At ss_hot and ss_cold no tuning code reaches 2.44 GHz, so the code search fails there and every whole-circuit row has no figure ("no code").

| Row | Specification | tt | ss_hot | ss_cold | ff_cold | Source |
| --- | --- | --- | --- | --- | --- | --- |
| S11, worst 2.40 to 2.48 GHz | at most -10 dB | -22.5 dB | -18.5 dB | -17.5 dB | -17.7 dB | schematic |
| Noise figure, LNA and balun | at most 6 dB | 2.95 dB | 3.62 dB | 2.65 dB | 2.27 dB | schematic |
| Lock at -15 and +15 MHz, -50 dBm (drift) | at most 0.05 cycles | 0.011, 0.018 | no code | no code | 0.002, 0.003 | schematic |
| FM-to-AM gain, -55 dBm | at least 0.3 mV/MHz | 1.19 | no code | no code | 0.40 | schematic |
| Whole-circuit lock, -55 dBm (drift) | at most 0.05 cycles | 0.0034 | no code | no code | 0.0015 | schematic |
| Baseband step for +1 MHz (tt only) | at least 0.3 mV | 1.19 mV | | | | schematic |
| LO leakage into 50 ohm | at most -55 dBm | -99.8 dBm | no code | no code | -96.3 dBm | schematic |
| LO leakage, 10 mismatch samples at tt | at most -55 dBm | -99.6 to -105.5 dBm in 8 samples, no code in 2 | | | | schematic |
| Power at 1.8 V and 27 C | at most 12 mW | 3.94 mW | 3.78 mW | 3.78 mW | 4.14 mW | schematic |
| Drift over -20 to 70 C at code 64 (stretch) | at most 3% | 12.5% | 13.4% | 13.4% | 7.5% | schematic |
| Model step against transistors | at most 2 dB | not built | | | | model |
| Sensitivity for 1e-3 BER (stretch) | at most -60 dBm | not built | | | | model |

The verdict of that run is SIGNOFF OPEN. Every row that is missed or not built stands in signoff/pending with its reason, and CI prints that list. The ring's tuning range at the slow corners, its mismatch spread and its temperature drift are the open design work. The budget inputs printed beside the figures at tt were an LNA gain of 22.8 dB in the chain, a centring error of -1.14 MHz against a 4.28 MHz LSB, and lock 297 ns after the supply ramp.

## 2. Use

The design builds and runs with two commands from the repository's root.

| Command | What it does |
| --- | --- |
| `make` | Netlists every leaf cell with xschem and runs the whole circuit at the typical corner, printing lock (drift_cycles) and the demodulated step (step_mv) |
| `make test` | What CI runs: pytest, then `signoff run` whole on each configuration in signoff/, then the open items of signoff/pending |

The tools are ngspice, xschem, Python 3 with numpy and pytest (pinned in requirements.txt), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN.

## 3. Run time

One typical chain run (`signoff sim signoff/lirlock.toml chain --corner tt`) takes 11 min 5 s of CPU. The whole CI run of commit 4985be0 took 37 min 24 s of wall time and 245 min of CPU on 8 cores, over the 30 minutes that CI aims at. Most of it is the slow start-up of the front end, which sets the length of every code-search transient and of the window before the step. The cause and what would shorten it are given in Lirlock design failures, section 6.7.
