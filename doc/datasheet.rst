==================
Lirlock datasheet
==================

1. Description
==============

Lirlock is a 2.4 GHz GFSK demodulator front end in SKY130 for the receiver of a wearable body-area-network sensor. It turns a GFSK carrier into a baseband voltage without a PLL. A cascode LNA with off-chip gate and source coils drives an active RF balun and the injection pin of a three-stage current-starved ring. The ring is injection-locked at exactly half the input frequency by a tail device in its first stage, and its own balun drives the doubler of a single-balanced subharmonic mixer. In lock the ring's phase follows the input frequency, and the mixer, a phase detector at twice the LO, turns that phase into a differential voltage behind a passive RC low-pass at about 2 MHz. A mirror bias with a 7-bit current DAC sets every block's current and tunes the ring, and the tuning code is chosen from the ring's free-running frequency.

.. code-block:: text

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

The ring divider, its balun and the mixer form the core, which is drawn in Magic. The LNA, the RF balun and the bias DAC are delivered as schematics. Every leaf cell has an xschem schematic and symbol in xschem/, and the levels above are SPICE in netlist/.

2. Pins
=======

The pins of the top level (subcircuit lirlock in netlist/lirlock.spice) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - RFIN
     - input
     - RF input, through the 12 nH off-chip gate coil, matched to 50 ohm
   * - IREF
     - input
     - Reference current into the chip, 20 uA
   * - CODE[6:0]
     - input
     - Ring tuning code, CMOS levels, CODE[6] the MSB
   * - OUTP, OUTN
     - output
     - Differential baseband output, rising with the input frequency, for a load of up to 2 pF each
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - supply
     - Ground, also the return of the 0.8 nH source coil

3. Operating conditions
=======================

The front end is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -20 C
     - 27 C
     - 70 C
   * - Input frequency
     - 2.40 GHz
     - 2.44 GHz
     - 2.48 GHz
   * - Input power, 50 ohm source
     - -80 dBm
     - -55 dBm
     - -40 dBm
   * - IREF
     -
     - 20 uA
     -
   * - Load on OUTP and OUTN, each
     - 0 pF
     - 2 pF
     - 2 pF

4. Electrical characteristics
=============================

Every figure below comes from the sign-off run of commit a83a29d (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it) unless its run column names another. The run of commit 79553f5 gave every one of them again, to the printed digit. Its circuits are those of the earlier sign-off run of commit e3eb0d2, and every transistor figure that both runs print is the same to the printed digit, except the chain's step, which is now taken at 1.6 us instead of 1.2 us, after its start-up tail has settled. The model's figures moved slightly, because its ring fit now takes twice the divider's phase (Lirlock design failures, section 8.8). The code search centres the ring before every whole-circuit run, so each of those figures is taken at the code that the corner's own search chose. A miss is shown in bold and stands in the open items of section 11.

4.1 Schematic
-------------

The LNA, the RF balun and the bias DAC are simulated from their schematics with estimated wire loads, loaded by the extracted core. The rows taken on schematic circuits are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 12 10

   * - Characteristic
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - S11, worst from 2.40 to 2.48 GHz
     - -10 dB max
     - -19.5 dB
     - -17.7 dB
     - -16.4 dB
     - -16.3 dB
     - s11
   * - Noise figure of LNA and balun at 2.44 GHz
     - 6 dB max
     - 4.02 dB
     - 5.01 dB
     - 3.82 dB
     - 3.12 dB
     - noise
   * - LNA gain, port to rf, 2.44 GHz
     -
     - 19.0 dB
     - 18.5 dB
     - 18.7 dB
     - 19.3 dB
     - s11
   * - Balun gain, differential over rf
     -
     - 2.63 dB
     - 2.60 dB
     - 2.76 dB
     - 2.77 dB
     - s11
   * - Balun imbalance and phase error
     - 1 dB, 5 degrees (budget)
     - -0.28 dB, 2.4 deg
     - -0.76 dB, 2.7 deg
     - -0.71 dB, 1.7 deg
     - 0.12 dB, 3.5 deg
     - s11
   * - Baseband noise at OUTP - OUTN, 100 kHz to 1 MHz (estimate, schematic mixer)
     - 36 nV/rtHz max (project)
     - **302**
     - **309**
     - **330**
     - **282**
     - design baseband

4.2 Extracted layout
--------------------

The ring divider, its balun and the mixer are simulated as their capacitance-only extractions. The rows taken on the extracted core are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 12 10

   * - Characteristic
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Lock at the code's centre -15 / +15 MHz, -50 dBm, worst 200 ns drift
     - 0.05 cycles max
     - 0.0004 / 0.0004
     - 0.0011 / 0.0010
     - 0.0008 / 0.0008
     - 0.0001 / 0.0001
     - lock
   * - FM-to-AM gain after the filter, 1 MHz step at -55 dBm
     - 0.3 mV/MHz min
     - 0.88
     - 0.77
     - 0.89
     - 0.50
     - chain
   * - Whole-circuit lock at -55 dBm, worst 200 ns drift
     - 0.05 cycles max
     - 0.0049
     - 0.0080
     - 0.0059
     - 0.0023
     - chain
   * - Baseband step for +1 MHz, right sign (tt only)
     - 0.3 mV min
     - 0.88 mV
     -
     -
     -
     - chain
   * - LO leakage at twice the LO into 50 ohm, no input
     - -55 dBm max
     - -92.6 dBm
     - -96.2 dBm
     - -96.6 dBm
     - -93.2 dBm
     - leak
   * - Supply power at 1.8 V and 27 C, -55 dBm tone
     - 12 mW max
     - 4.57 mW
     - 4.34 mW
     - 4.34 mW
     - 4.87 mW
     - power
   * - Free-running drift at code 64, -20 to 70 C (stretch)
     - 3% max
     - **5.9%**
     - **6.3%**
     - **6.3%**
     - **3.2%**
     - drift
   * - Chosen code and centring error
     - 5 MHz (budget)
     - 29, 0.62 MHz
     - 70, -1.44 MHz
     - 100, -2.16 MHz
     - 24, 0.27 MHz
     - chain
   * - Twice the free-running frequency at code 0 (project)
     - 2.35 GHz max
     - 2.200
     - 2.012
     - 1.850
     - 2.269
     - design span
   * - Twice the free-running frequency at code 127 (project)
     - 2.54 GHz min
     - 3.141
     - 2.682
     - 2.554
     - 3.267
     - design span
   * - Step per code near 2.44 GHz (project)
     - 10 MHz max
     - 7.94
     - 5.04
     - 5.03
     - 8.60
     - design span

The drift row runs the ring, its balun and the DAC at a fixed code, so the DAC's own temperature slope is in it. The LO leakage was also run on ten fixed-seed mismatch samples at tt (section 9).

4.3 Model
---------

The model's figures come from the command benches model and ber of the same run, whose parameters were taken from block runs at each corner (section 7). They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 12 10

   * - Characteristic
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - Model step against the transistors, 1 MHz at -55 dBm (tt only)
     - 2 dB max
     - 0.41 dB
     -
     -
     -
     - model
   * - Model step and transistor step at tt
     -
     - 0.907 / 0.866 mV
     -
     -
     -
     - model
   * - Input level for a BER of 1e-3, 1 Mb/s GFSK (stretch)
     - -60 dBm max
     - **none**
     - **none**
     - **none**
     - **none**
     - ber
   * - BER at -60 / -40 dBm, front end alone
     -
     - 0.33 / 0.33
     - 0.34 / 0.34
     - 0.32 / 0.33
     - 0.40 / 0.40
     - ber
   * - BER at -60 / -40 dBm behind the slicer's planned 0.7 MHz pole (planned block)
     -
     - 0.25 / 0.24
     - 0.26 / 0.26
     - 0.23 / 0.24
     - 0.35 / 0.35
     - ber
   * - Front-end SNR, 0.101 G / e_n (project)
     - 2 min
     - **0.30**
     - **0.27**
     - **0.30**
     - **0.16**
     - ber
   * - Model step at the chain's conditions against the chain's step (project)
     - 2 dB max
     - 0.29 dB
     - 0.87 dB
     - 0.85 dB
     - -0.44 dB
     - ber, chain
   * - GFSK eye at -55 dBm, model / transistors (tt only, project)
     - 2 dB max
     - 0.382 / 0.372 mV (0.23 dB)
     -
     -
     -
     - gfsk configuration
   * - Lock range at -50 dBm
     -
     - 61.0 MHz
     - 36.8 MHz
     - 50.7 MHz
     - 131.2 MHz
     - ber
   * - FM-to-AM gain at -55 dBm, at the corner's centring error
     - 0.3 mV/MHz min (transistor row)
     - 0.90
     - 0.85
     - 1.00
     - 0.48
     - ber

No input level from -80 to -40 dBm reaches a BER of 1e-3 at any corner, with or without the slicer's planned pole, so the bench prints the sensitivity as infinite and sign-off reports the stretch row as having no finite figure. The floor is set by the mixer's baseband noise, which section 5.1 budgets, so the front-end SNR is 0.16 to 0.30 against 2 and stands open. The model's FM-to-AM gain is the slope at the carrier's own offset, and it lies within 0.6 dB of the chain's figure in section 4.2 at every corner now that the chain's window before its step has settled (start-up tail 0.58% of the step or less, row chain_settling). The step error rows compare the model's step at the chain's own conditions with the chain's. The GFSK eye comes from the configuration signoff/gfsk.toml of the same run, whose whole-circuit run at tt takes a fixed 1 Mb/s pattern (bits 10101110001010, the middle twelve judged) at -55 dBm, with each sample a mean over 16 LO periods.

5. Budgets
==========

5.1 Noise
---------

The noise figure of the LNA and balun is made of the shares of the output noise in the following table (noise bench, output noise at rfp - rfn, schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 50 ohm source
     - 40.5%
     - 35.3%
     - 38.3%
     - 45.4%
   * - Gate coil Lg (Q 15)
     - 9.9%
     - 8.7%
     - 9.4%
     - 11.1%
   * - LNA input device M1
     - 10.8%
     - 12.6%
     - 11.8%
     - 8.7%
   * - LNA cascode M2
     - 4.0%
     - 5.5%
     - 4.8%
     - 2.7%
   * - LNA load R1
     - 5.3%
     - 6.0%
     - 5.9%
     - 4.3%
   * - LNA gate feed R2
     - 9.5%
     - 7.4%
     - 8.4%
     - 12.1%
   * - Balun device M1
     - 9.8%
     - 14.3%
     - 11.3%
     - 6.2%
   * - Balun R1 and R2
     - 6.7%
     - 6.5%
     - 6.5%
     - 6.4%
   * - Noise figure
     - 4.02 dB
     - 5.01 dB
     - 3.82 dB
     - 3.12 dB

The baseband noise at OUTP - OUTN is an estimate from .noise at the operating point with the LO stopped, because ngspice has no periodic noise analysis. Its sources from 100 kHz to 1 MHz are given in the following table, each as its share of the output noise power and as its density referred to the RF pair's differential gate voltage (baseband bench of the project's design configuration, schematic mixer, in the sign-off run of section 4). The gain from the pair's gates to the output is read from the gate feeds' own 4kTR, which sits wholly on the gates at baseband.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Source, share and at the gates
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - RF pair M5 and M6, all
     - 74.5%, 27.2 nV/rtHz
     - 68.9%, 26.9 nV/rtHz
     - 74.6%, 26.7 nV/rtHz
     - 80.5%, 27.6 nV/rtHz
   * - of which flicker
     - 71.2%, 26.5 nV/rtHz
     - 64.9%, 26.0 nV/rtHz
     - 72.0%, 26.2 nV/rtHz
     - 78.0%, 27.1 nV/rtHz
   * - RF pair gate feeds
     - 24.7%, 15.9 nV/rtHz
     - 30.0%, 18.1 nV/rtHz
     - 24.3%, 15.6 nV/rtHz
     - 18.9%, 13.6 nV/rtHz
   * - Loads RL
     - 0.17%, 1.30 nV/rtHz
     - 0.19%, 1.42 nV/rtHz
     - 0.11%, 1.07 nV/rtHz
     - 0.14%, 1.18 nV/rtHz
   * - Filter resistors, doubler and tail
     - 0.03%, 0.57 nV/rtHz
     - 0.04%, 0.65 nV/rtHz
     - 0.02%, 0.49 nV/rtHz
     - 0.03%, 0.51 nV/rtHz
   * - Gain from the gates to OUTP - OUTN
     - 9.42
     - 9.34
     - 10.45
     - 9.02
   * - Density at OUTP - OUTN, and at the gates
     - 302 nV/rtHz, 31.7 nV/rtHz
     - 309 nV/rtHz, 32.6 nV/rtHz
     - 330 nV/rtHz, 31.1 nV/rtHz
     - 282 nV/rtHz, 30.8 nV/rtHz
   * - Through the low-pass, 10 kHz to 100 MHz
     - 465 uV
     - 473 uV
     - 500 uV
     - 439 uV

The RF pair's flicker noise referred to its own gates is 26 to 27 nV/rtHz at every corner, against about 4 mV of differential RF at the gates at -55 dBm, and the pair passes its gate noise at gm RL but the RF only at gm RL times half the tail's 2f depth. A front-end SNR of 2 at tt asks for about 2.8 nV/rtHz at the output per mV of A, against 25 for this mixer. The folded PMOS pair was 2.4 times quieter per mV of A but lost 2.4 to 5 times of A (design failures, section 4.12), and the switching mixer that moves the RF device's baseband noise to 2.44 GHz is planned with its budget (Lirlock switching mixer plan).

5.2 Lock and demodulation
-------------------------

The lock range and the FM-to-AM gain are built up block by block in the following table, from the model's parameters at each corner (bench ber) beside the transistors' figures.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LNA and coil gain, source EMF to rf (AC)
     - 4.69 (13.4 dB)
     - 4.21 (12.5 dB)
     - 4.42 (12.9 dB)
     - 5.22 (14.3 dB)
   * - Tone at rf at -55 dBm, AC / from the chain's step
     - 5.27 / 5.10 mV
     - 4.74 / 4.64 mV
     - 4.97 / 4.81 mV
     - 5.87 / 5.61 mV
   * - Chosen code, twice the ring's free-running frequency in the ring run
     - 29, 2425 MHz
     - 70, 2429 MHz
     - 100, 2426 MHz
     - 24, 2409 MHz
   * - Ring lock range at the -55 dBm tone, from the edges
     - 34.1 MHz
     - 20.6 MHz
     - 28.4 MHz
     - 72.8 MHz
   * - Adler range that the centre's phase slope gives
     - 66.8 MHz
     - 40.1 MHz
     - 55.5 MHz
     - 141.1 MHz
   * - Phase division of the locked phase (2 for an ideal divide-by-two ring)
     - 1.960
     - 1.947
     - 1.956
     - 1.936
   * - Lock range at -50 dBm, model / transistors swept
     - 61.0 / 64.2 MHz
     - 36.8 / 40.5 MHz
     - 50.7 / 53.8 MHz
     - 131.2 / **136.0** MHz
   * - Mixer amplitude A per volt of tone at rf
     - 2.91
     - 1.80
     - 2.77
     - 3.27
   * - Kickback of the balun and mixer onto rf at twice the LO (mixer run)
     - 2.09 mV
     - 1.42 mV
     - 1.72 mV
     - 2.18 mV
   * - theta at the lock centre
     - 261 deg
     - 268 deg
     - 261 deg
     - 242 deg
   * - FM-to-AM gain at -55 dBm, 3.56 A sin(theta) / L
     - 0.885
     - 0.824
     - 0.953
     - 0.461
   * - FM-to-AM gain at -55 dBm, model / transistors
     - 0.90 / 0.88
     - 0.85 / 0.77
     - 1.00 / 0.89
     - 0.48 / 0.50
   * - Mixer noise density at OUTP - OUTN, 100 kHz to 1 MHz (estimate, extracted mixer)
     - 310 nV/rtHz
     - 311 nV/rtHz
     - 332 nV/rtHz
     - 295 nV/rtHz
   * - Baseband noise through the low-pass (estimate, extracted mixer) and pole
     - 470 uV, 1.62 MHz
     - 469 uV, 1.51 MHz
     - 497 uV, 1.55 MHz
     - 453 uV, 1.87 MHz

The model's lock ranges lie 3.1 to 4.8 MHz under the swept ones, which read each edge about 2 MHz late. The gain cancels from the LNA to the ring, because the injection is taken from rf, so the lock range per mV at rf and the phase division set the FM-to-AM gain together with A and theta.

5.3 Power
---------

The supply power of each block at 1.8 V and 27 C with a -55 dBm tone at code 64 is given in the following table (power bench, extracted core).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Block
     - Budget
     - tt
     - ss
     - ff
     - Source
   * - lna
     - 2.2 mW
     - 2.04 mW
     - 1.93 mW
     - 2.21 mW
     - schematic
   * - balun
     - 1.1 mW
     - 1.03 mW
     - 0.99 mW
     - 1.07 mW
     - schematic
   * - shm
     - 1.1 mW
     - 0.29 mW
     - 0.27 mW
     - 0.30 mW
     - extracted
   * - ring_div
     - 0.4 mW
     - 0.39 mW
     - 0.37 mW
     - 0.41 mW
     - extracted
   * - div_balun
     - 0.9 mW
     - 0.38 mW
     - 0.33 mW
     - 0.43 mW
     - extracted
   * - bias_dac
     - 0.3 mW
     - 0.44 mW
     - 0.45 mW
     - 0.44 mW
     - schematic
   * - Total
     - 6.1 mW (12 mW limit)
     - 4.57 mW
     - 4.34 mW
     - 4.87 mW
     -

The bias DAC is over its share because the DAC was re-centred for the extracted ring, and the mixer runs at a quarter of its share.

6. Area
=======

The drawn cells and their own rows, each with zero DRC errors and an LVS match in the run above, are given in the following table. The LNA, RF balun and bias DAC are not drawn, so the area of the whole is the core's alone.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 46

   * - Cell
     - Area
     - Extracted wiring
     - Own row on the extraction, worst corner
   * - ring_div
     - 1,040 um2
     - 106 fF
     - Twice the free-running frequency at fixed currents, 1804 MHz at ss_hot (1750 to 3100 MHz)
   * - shm
     - 10,886 um2
     - 690 fF
     - Filter pole at 2 pF, 1.58 MHz at ss_hot (1.5 to 2.5 MHz)
   * - div_balun
     - 155 um2
     - 9.4 fF
     - LO swing, 1085 mV at ss_hot (870 mV min)
   * - Core (sum)
     - 12,080 um2
     -
     -

7. Model
========

The chain model (lirlock/model.py) predicts the lock range, the baseband step and the BER from parameters that the command benches model and ber take from block runs at the same corner, on the netlists that sign-off gives them (lirlock/runs.py). The runs and what each gives are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run
     - Circuit and stimulus
     - Parameters
   * - front
     - Whole circuit at its operating point, AC and .noise at 2.44 GHz
     - Gain and phase from the source EMF to rf, noise figure of LNA and balun
   * - baseband
     - Whole circuit, .noise at OUTP - OUTN with the LO stopped (estimate), AC of a differential test current
     - Mixer noise density from 100 kHz to 1 MHz and through the low-pass from 10 kHz to 100 MHz, low-pass pole
   * - ring
     - ring_div, div_balun and bias_dac at the chosen code, the tone at rf's level on the injection pin
     - Free-running frequency, locked phase at the centre and 8 MHz either side, both lock edges under 200 MHz/us ramps, the ring node's levels and edges
   * - mixer
     - balun, div_balun and shm, the LO from a copy of the ring node, RF at exactly twice the LO at three phases
     - Phase-detector amplitude A per volt of tone at rf, RF phase of peak output
   * - chain or core
     - Whole circuit with the code search, then a -55 dBm tone at the code's centre
     - Code, centring error, phase of the tone at the LO's edges (theta)

The lock range at the input follows Adler's relation, twice the ring's two sides of f0 i_inj / (n sin(2 pi / n) I_bias) with n = 3, where the effective i_inj / I_bias comes from the ring run's edges and scales with the tone at rf. The mixer output is A cos(theta + 2 phi), where phi is the ring's locked phase, so a frequency step gives a step of -A sin(theta) times the change of 2 phi. The model divides Adler's phase asin(2 offset / range) by the ring's phase division, the ratio of the range that the locked phase's slope at the centre gives to the range between the edges. The mixer sees twice the divider's phase, so an ideal divide-by-two Adler ring reads exactly 2, and the FM-to-AM gain is then 3.56 A sin(theta) / L at -55 dBm with L the -50 dBm range. The drawn ring reads 1.94 to 1.96, slightly steeper than the ideal ring, because the tail injection acts only near the first stage's falling edge.

The front-end SNR is 0.8 G x 0.25 MHz (the deviation of h 0.5 at 1 Mb/s, with 0.8 for the Gaussian filter's intersymbol loss) over the rms noise at OUTP - OUTN through a 2.5 MHz pole, whose noise bandwidth is 3.93 MHz, which gives 0.101 G / e_n with G in mV/MHz and e_n in uV/rtHz. The BER is computed for 1 Mb/s GFSK with BT 0.5 and h 0.5 over PRBS7 data. The ring's phase follows its locked phase through a first-order lag at its tracking corner, the output passes the measured pole, and each bit is sampled at its centre, delayed by both lags, against the mean of the samples. The noise at the sampler is the mixer's baseband noise (an estimate) plus the input noise carried through the lock, whose phase part is high-passed at the tracking corner. The carrier sits at 2.44 GHz, so it lies off the lock centre by the centring error that the corner's own code search leaves, and a deviation that leaves the lock range counts as a BER of 0.5. A second detector adds the data slicer's planned post-detection pole at 0.7 MHz before the same sampler, with the mixer's noise density taken over both poles' noise bandwidth. It is labelled planned, because the slicer is not built, and the stretch row sensitivity takes the front end's own figure. The model also gives the noiseless output for the gfsk bench's bit pattern, read by the same eye extractor as the transistors' (section 4.3).

8. Crossings and lock edges
===========================

Each block's shortest bench was run at the sixteen crossings of process, supply, temperature and passives (`make crossings`, outside CI, commit 186cee4, whose circuits are those of the sign-off run). The results are given in the following table, failures included.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Block and bench
     - Result over the sixteen crossings
     - Misses
   * - LNA and RF balun, s11 and noise (schematic)
     - S11 -13.3 dB or better, NF 2.83 to 5.78 dB
     - None against the specification. NF over the 5 dB budget at ss_hot_low (5.13), ss_hot_low_x (5.78) and ff_hot_low (5.11)
   * - Mixer, filter pole at 0 and 2 pF (schematic)
     - 1.53 to 2.45 MHz
     - None
   * - Ring, DAC and LO balun, span (extracted)
     - Code 0 at 1.85 to 2.46 GHz, code 127 at 2.55 to 3.39 GHz, LSB 9.0 MHz or less
     - **Code 0 over 2.35 GHz at ff_hot_low and ff_hot_low_x (2.461), ff_hot_high_x (2.385) and ff_hot_high (2.365)**, so no code centres the ring at the first two

The -50 dBm lock range of the whole circuit was swept about each corner's code (`make lock-edges`, bench/lock_edges.spice at 20 MHz/us, which reads each edge about 2 MHz late). The tt, ss_hot and ss_cold sweeps ran on commit 4a307c2 and the ff_cold sweep on commit 186cee4, both with the sign-off run's circuits. The edges are given in the following table beside the model's range at -50 dBm.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 18 16

   * - Corner
     - Lower edge
     - Upper edge
     - Range, transistors
     - Range, model
     - Budget
   * - tt
     - -31.8 MHz
     - +32.4 MHz
     - 64.2 MHz
     - 60.8 MHz
     - 65 to 75 MHz
   * - ss_hot
     - -20.2 MHz
     - +20.4 MHz
     - 40.5 MHz
     - 36.4 MHz
     - 36 to 90 MHz, 18 MHz a side
   * - ss_cold
     - -27.0 MHz
     - +26.7 MHz
     - 53.8 MHz
     - 50.5 MHz
     - 36 to 90 MHz, 18 MHz a side
   * - ff_cold
     - **-68.9 MHz**
     - **+67.1 MHz**
     - **136.0 MHz**
     - 131.2 MHz
     - 36 to 90 MHz, 18 MHz a side

9. Mismatch
===========

The LO leakage row was run on ten fixed-seed mismatch samples at tt with the extracted core. Every sample found a centring code, and the results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Result
     - Limit
   * - LO leakage into 50 ohm
     - -92.03 to -94.03 dBm
     - -55 dBm max
   * - Centring error
     - -3.91 to 3.46 MHz
     - 5 MHz (budget)
   * - Chosen code
     - 9 to 47
     - 1 to 126
   * - Twice the free-running frequency at code 64, sigma of 10 samples (ring_mismatch block run of bench/block/ring.toml, outside CI, extracted ring, the circuits of the sign-off run)
     - **2.6%**
     - 1.3% (budget)

10. Curves
==========

The curves are made by doc/plots/plots.py (`make plots`). The BER, step and GFSK curves come from the sign-off run of commit a83a29d (its whole-circuit and GFSK configurations), and S11 and noise figure from a sweep of the front end (bench/block/front_sweep.spice, schematic LNA and balun) at the four corners on the same circuits. The lock-range curve was made from the sign-off run of commit e3eb0d2 and the lock-edge sweeps of section 8, on the same circuits, and was not made again, because the lock edges were not swept again. The layout views are made by doc/plots/layout_png.py from the GDS that `make layout` writes.

.. figure:: plots/s11_nf.png

   S11 and noise figure of LNA and balun against frequency (schematic).

.. figure:: plots/lock_range.png

   Lock range against input power, the model's curve with the transistors' swept points at -50 dBm (run of commit e3eb0d2).

.. figure:: plots/baseband_step.png

   OUTP - OUTN of the whole circuit at tt for a +1 MHz step at -55 dBm (extracted core), with the model's step.

.. figure:: plots/ber.png

   BER of 1 Mb/s GFSK against input power, for the front end alone and behind the data slicer's planned 0.7 MHz pole (model, with the mixer's noise an estimate, and the slicer a planned block).

.. figure:: plots/gfsk_eye.png

   OUTP - OUTN of the whole circuit at tt for the gfsk bench's pattern at -55 dBm (extracted core, means over 16 LO periods), with the model's output for the same bits and the sampling instants.

.. figure:: plots/ring_div.png

   ring_div layout.

.. figure:: plots/shm.png

   shm layout.

.. figure:: plots/div_balun.png

   div_balun layout.

11. Open items
==============

The following items are not met. All but the last stand in signoff/pending, which CI prints, with their best figures. The stretch rows of the last item gate nothing, and sign-off prints them at every run.

- The front-end SNR is 0.16 (ff_cold) to 0.30 (ss_cold) against 2, so the model's BER has a floor of 0.32 to 0.40 for the front end alone and 0.23 to 0.35 behind the slicer's planned pole at every input level. It is set by the baseband noise, 282 to 330 nV/rtHz (estimate) against the project's 36, whose largest part is the RF pair's flicker noise. Three recorded reworks of the NMOS pair and seven trials of a folded PMOS pair left it out of reach (design failures, sections 4.11 and 4.12), and the switching mixer that moves the RF device's baseband noise to 2.44 GHz is planned with its budget (Lirlock switching mixer plan) but not built.
- Code 0 puts twice the free-running frequency at 2.461 GHz at the crossings ff_hot_low and ff_hot_low_x and at 2.385 and 2.365 GHz at ff_hot_high_x and ff_hot_high, above the project's 2.35 GHz, so at the first two no code centres the ring. The four locked corners are met.
- The -50 dBm lock range is 136.0 MHz at ff_cold against the budget's ceiling of 90 MHz, and 64.2 MHz at tt against 65 to 75, because nothing holds the LNA gain or the injection device's gm against temperature.
- The sigma of the ring frequency at code 64 under mismatch is 2.6% against a budget of 1.3%, although every sample finds a centring code.
- The drawn ring's wiring slows it by 23 to 26% against its bare devices, against a budget of 15%.
- The ring draws 216 uA at code 64 at tt against its 0.2 mA budget.
- The ring's first node falls only to 0.246 V at code 0 at ff_hot_high, against 0.2 V.
- The clean-clone CI run takes 53 min 33 s to 54 min 45 s against the aim of 45 minutes, because sign-off starts the model and ber runs, whose rows come last, 34 to 36 minutes into the run.
- Stretch rows: the drift at a fixed code is 3.2 to 6.3% against 3%, and no input level reaches a BER of 1e-3.
