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
     - -60 dBm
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

The minimum input power is the lowest level at which the project's runs show lock at every corner for any centring error that the code leaves, which is about half the step between codes, up to 4.5 MHz at the fast corners. At -60 dBm the whole circuit holds lock with the tone 4.5 MHz to either side of the code's centre at tt, ss_hot, ss_cold, ff_cold and ss_hot_low_x, with a worst 200 ns drift of 0.0073 cycles or less against 0.05, and the model's lock range is 12.1 MHz at ss_hot to 35.0 MHz at ff_cold (ber bench of the sign-off run of commit a3b413a). The lock range falls with the tone by Adler's relation, to 1.2 to 3.5 MHz at -80 dBm in the model, under the step between codes, so lock below -60 dBm hangs on the centring error that the search happens to leave, which the code can't promise. With a 2.44 GHz tone and the code that each corner's search chooses, the whole circuit drifts as the following table shows, with a miss of the 0.05 cycles of lock in bold.

.. list-table::
   :header-rows: 1
   :widths: 18 22 15 15 15 15

   * - Corner
     - Code, centring error
     - -60 dBm
     - -65 dBm
     - -70 dBm
     - -80 dBm
   * - tt
     - 43, -3.36 MHz
     - 0.0008
     - 0.0063
     - **0.34**
     - **0.33**
   * - ss_hot
     - 83, -1.01 MHz
     - 0.0013
     - 0.0069
     - 0.021
     - 0.0052
   * - ss_cold
     - 96, 0.57 MHz
     - 0.0014
     - 0.0048
     - 0.021
     - **0.084**
   * - ff_cold
     - 27, 3.64 MHz
     - 0.0003
     - 0.0007
     - 0.0035
     - **0.42**
   * - ss_hot_low_x
     - 82, -0.01 MHz
     - 0.0011
     - 0.0065
     - 0.023
     - **0.053**

At tt, a 2.44 GHz tone at -70 or -80 dBm does not hold lock with the code that the search chooses, whose centre lies 3.36 MHz off, while at ss, 1.62 V and 70 C, 1.01 MHz off, it holds down to -80 dBm. At -80 dBm lock is missed at ss_hot_low_x even 0.01 MHz from the code's centre. The whole-circuit runs of this section are copies of the lock bench's deck with the tone's level, its frequency or the code set, outside CI, on the circuits of commit a3b413a with the extracted core.

The code centres the ring only at the supply and temperature at which it was chosen, so it must be chosen again after either moves. A code held from 1.8 V does not hold lock at 1.62 V. At tt and 27 C the search chooses code 43 at 1.8 V, where twice the free-running frequency is 2.437 GHz. Held at 1.62 V that code gives 2.351 GHz, 86 MHz lower, and a 2.44 GHz tone at -55 dBm drifts 8.8 cycles against 0.05; held at 1.98 V it gives 2.410 GHz, and the tone drifts 2.0 cycles. The search chooses code 55 at 1.62 V and 47 at 1.98 V. From -20 to 70 C at a fixed code the ring moves by 1.19 to 2.23% (29 to 54 MHz at 2.44 GHz, the drift row of section 4.2), more than half the model's -55 dBm lock range of 21 to 62 MHz at every locked corner.

4. Electrical characteristics
=============================

Every figure below comes from the sign-off run of commit a3b413a (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it) unless its run column names another. The run of commit f00ba9f, whose model ring run writes its sweep times from the source's own parameters, and that of commit f300803, which changed only documents, gave every figure the same. The code search centres the ring before every whole-circuit run, so each of those figures is taken at the code that the corner's own search chose. A miss is shown in bold and stands in the open items of section 11.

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
     -
     - -18.2 dB
     - -18.1 dB
     - -16.6 dB
     - -14.3 dB
     - s11
   * - Noise figure of LNA and balun at 2.44 GHz
     -
     - 3.44 dB
     - 4.32 dB
     - 3.25 dB
     - 2.69 dB
     - noise
   * - LNA gain, port to rf, 2.44 GHz
     -
     - 22.3 dB
     - 21.6 dB
     - 22.0 dB
     - 22.9 dB
     - s11
   * - Balun gain, differential over rf
     -
     - 2.23 dB
     - 2.21 dB
     - 2.41 dB
     - 2.33 dB
     - s11
   * - Balun imbalance and phase error
     -
     - -0.18 dB, 1.1 deg
     - -0.63 dB, 1.1 deg
     - -0.58 dB, 0.2 deg
     - 0.19 dB, 1.7 deg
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
     -
     - 0.0003 / 0.0003
     - 0.0005 / 0.0004
     - 0.0005 / 0.0005
     - 0.0001 / 0.0001
     - lock
   * - FM-to-AM gain after the filter, 1 MHz step at -55 dBm
     -
     - 1.41
     - 1.06
     - 1.24
     - 0.79
     - chain
   * - Whole-circuit lock at -55 dBm, worst 200 ns drift
     -
     - 0.0053
     - 0.0078
     - 0.0057
     - 0.0028
     - chain
   * - Baseband step for +1 MHz, right sign (tt only)
     -
     - 1.41 mV
     -
     -
     -
     - chain
   * - LO leakage at twice the LO into 50 ohm, no input
     -
     - -89.9 dBm
     - -96.1 dBm
     - -96.4 dBm
     - -89.1 dBm
     - leak
   * - Supply power at 1.8 V and 27 C, -55 dBm tone
     -
     - 4.53 mW
     - 4.34 mW
     - 4.34 mW
     - 4.77 mW
     - power
   * - Free-running drift at code 64, -20 to 70 C (stretch)
     -
     - 1.19%
     - 2.23%
     - 2.23%
     - 2.22%
     - drift
   * - Chosen code and centring error
     -
     - 43, -3.36 MHz
     - 83, -1.01 MHz
     - 96, 0.57 MHz
     - 27, 3.64 MHz
     - chain
   * - Twice the free-running frequency at code 0 (project)
     -
     - 2.041
     - 1.867
     - 1.868
     - 2.202
     - design span
   * - Twice the free-running frequency at code 127 (project)
     -
     - 3.044
     - 2.637
     - 2.564
     - 3.225
     - design span
   * - Step per code near 2.44 GHz (project)
     -
     - 8.07
     - 5.68
     - 4.98
     - 8.62
     - design span

The drift row runs the ring, its balun and the DAC at a fixed code, so the DAC's own temperature slope is in it. The ring speeds up with temperature by 3.2 to 6.5% at a fixed current, so a share of the tuning current, drawn by a low-threshold copy of the DAC's feed diode, falls by about 35% from -20 to 70 C, and it is cut off at the fast corner with a high supply, where the ring drifts least (Lirlock design failures, sections 5.25 to 5.28). The LO leakage was also run on ten fixed-seed mismatch samples at tt (section 9).

The crossing configuration (signoff/crossing.toml) of the same run holds the lock row at ss, 1.62 V, 70 C with the resistors and capacitors at their low corner (ss_hot_low_x), where the tone at M15's gate is 14% less than at ss_hot: 0.0014 / 0.0006 cycles of drift at the code's centre -15 / +15 MHz (limit 0.05), code 82, centring error -0.01 MHz, extracted core.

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
     -
     - 0.14 dB
     -
     -
     -
     - model
   * - Model step and transistor step at tt
     -
     - 1.424 / 1.402 mV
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
     - 0.24 / 0.26
     - 0.31 / 0.31
     - 0.29 / 0.28
     - 0.39 / 0.37
     - ber
   * - BER at -60 / -40 dBm behind the slicer's planned 0.7 MHz pole (planned block)
     -
     - 0.12 / 0.14
     - 0.20 / 0.20
     - 0.17 / 0.17
     - 0.32 / 0.29
     - ber
   * - Front-end SNR, 0.101 G / e_n (project)
     -
     - **0.46**
     - **0.35**
     - **0.40**
     - **0.25**
     - ber
   * - Model step at the chain's conditions against the chain's step (project)
     -
     - 0.10 dB
     - 0.23 dB
     - 0.57 dB
     - -0.65 dB
     - ber, chain
   * - GFSK eye at -55 dBm, model / transistors (tt only, project)
     -
     - 0.598 / 0.596 mV (0.02 dB)
     -
     -
     -
     - gfsk configuration
   * - Lock range at -50 dBm
     -
     - 56.1 MHz
     - 38.1 MHz
     - 51.7 MHz
     - 110.6 MHz
     - ber
   * - FM-to-AM gain at -55 dBm, at the corner's centring error
     -
     - 1.50
     - 1.10
     - 1.32
     - 0.66
     - ber

No input level from -80 to -40 dBm reaches a BER of 1e-3 at any corner, with or without the slicer's planned pole, so the bench prints the sensitivity as infinite and sign-off reports the stretch row as having no finite figure. The floor is set by the mixer's baseband noise, which section 5.1 budgets, so the front-end SNR is 0.25 to 0.46 against 2 and stands open. The model's FM-to-AM gain is the slope at the carrier's own offset, and it lies within 0.6 dB of the chain's figure in section 4.2 at tt and the slow corners and 1.6 dB under it at ff_cold, where the code's centring error is 3.64 MHz (start-up tail before the chain's step 0.35% of the step or less, row chain_settling). The step error rows compare the model's step at the chain's own conditions with the chain's. The GFSK eye comes from the configuration signoff/gfsk.toml of the same run, whose whole-circuit run at tt takes a fixed 1 Mb/s pattern (bits 10101110001010, the middle twelve judged) at -55 dBm, with each sample a mean over 16 LO periods.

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
     - 46.1%
     - 40.9%
     - 43.9%
     - 50.5%
   * - Gate coil Lg (Q 15)
     - 11.3%
     - 10.0%
     - 10.8%
     - 12.4%
   * - LNA input device M1
     - 12.4%
     - 14.8%
     - 13.6%
     - 9.8%
   * - LNA cascode M2
     - 4.9%
     - 6.9%
     - 5.8%
     - 3.2%
   * - LNA load R1
     - 2.7%
     - 3.2%
     - 3.1%
     - 2.2%
   * - LNA gate feed R2
     - 10.8%
     - 8.6%
     - 9.6%
     - 13.4%
   * - Balun device M1
     - 5.7%
     - 9.0%
     - 6.9%
     - 3.4%
   * - Balun R1 and R2
     - 3.6%
     - 4.0%
     - 3.7%
     - 3.0%
   * - Noise figure
     - 3.44 dB
     - 4.32 dB
     - 3.25 dB
     - 2.69 dB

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

The RF pair's flicker noise referred to its own gates is 26 to 27 nV/rtHz at every corner, against 7.5 to 9.5 mV of differential RF at the gates at -55 dBm, and the pair passes its gate noise at gm RL but the RF only at gm RL times half the tail's 2f depth. A front-end SNR of 2 at tt, with its 52 MHz lock range, asks for about 3.4 nV/rtHz at the output per mV of A, against 21 for this mixer (310 nV/rtHz over 14.7 mV of A). The folded PMOS pair was 2.4 times quieter per mV of A but lost 2.4 to 5 times of A (design failures, section 4.12), and the switching mixer that moves the RF device's baseband noise to 2.44 GHz is planned with its budget (Lirlock switching mixer plan).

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
     - 7.06 (17.0 dB)
     - 6.11 (15.7 dB)
     - 6.51 (16.3 dB)
     - 8.21 (18.3 dB)
   * - Tone at rf at -55 dBm, AC / from the chain's step
     - 7.95 / 10.3 mV
     - 6.88 / 8.09 mV
     - 7.32 / 8.48 mV
     - 9.25 / 10.8 mV
   * - Chosen code, twice the ring's free-running frequency in the ring run
     - 43, 2427 MHz
     - 83, 2433 MHz
     - 96, 2432 MHz
     - 27, 2425 MHz
   * - Ring lock range at the -55 dBm tone, from the edges
     - 31.4 MHz
     - 21.4 MHz
     - 29.0 MHz
     - 61.8 MHz
   * - Adler range that the centre's phase slope gives
     - 61.1 MHz
     - 41.9 MHz
     - 56.7 MHz
     - 120.4 MHz
   * - Phase division of the locked phase (2 for an ideal divide-by-two ring)
     - 1.945
     - 1.957
     - 1.958
     - 1.949
   * - Lock range at -50 dBm, model / transistors swept
     - 56.1 / 59.4 MHz
     - **38.1 / 41.8 MHz**
     - 51.7 / 55.0 MHz
     - **110.6 / 113.9 MHz**
   * - Mixer amplitude A per volt of tone at rf
     - 2.82
     - 1.66
     - 2.62
     - 3.10
   * - Kickback of the balun and mixer onto rf at twice the LO (mixer run)
     - 1.74 mV
     - 1.20 mV
     - 1.45 mV
     - 1.75 mV
   * - theta at the lock centre
     - 255 deg
     - 266 deg
     - 259 deg
     - 230 deg
   * - FM-to-AM gain at -55 dBm, 3.56 A sin(theta) / L
     - 1.373
     - 1.064
     - 1.292
     - 0.701
   * - FM-to-AM gain at -55 dBm, model / transistors
     - 1.50 / 1.41
     - 1.10 / 1.06
     - 1.32 / 1.24
     - 0.66 / 0.79
   * - Mixer noise density at OUTP - OUTN, 100 kHz to 1 MHz (estimate, extracted mixer)
     - 310 nV/rtHz
     - 311 nV/rtHz
     - 333 nV/rtHz
     - 295 nV/rtHz
   * - Baseband noise through the low-pass (estimate, extracted mixer) and pole
     - 504 uV, 1.62 MHz
     - 503 uV, 1.51 MHz
     - 529 uV, 1.55 MHz
     - 484 uV, 1.87 MHz

The model's lock ranges lie 3.3 to 3.7 MHz under the swept ones, which read each edge about 2 MHz late. The chain reads the tone at rf in lock, where the core's LO-locked kickback at the same frequency adds to it, so its figure is 1.16 to 1.29 times the AC one. The gain cancels from the LNA to the ring, because the injection is taken from rf, so the lock range per mV at rf and the phase division set the FM-to-AM gain together with A and theta.

The injection device M15 carries most of stage 1's fall current, and its gate takes the tone at rf through C1. The range per mV at M15's gate follows gm15 / I15 and, more strongly, the share of the period in which M15 conducts, which is 0.66 at ff_cold and 0.36 at ss_cold (Lirlock design failures, section 5.29). M15 and its diode M16 are 0.15 um long, which lowers M15's overdrive at the slow corners and narrows the spread between the corners, and stage 1's own starving device M4 (1.2 um) carries 0.6 of itune, which keeps code 127 above 2.54 GHz at ss_cold and leaves M15 enough of stage 1's fall to hold lock 15 MHz to either side at ss, 1.62 V, 70 C with the passives at their low corner, where the gate sees 14% less tone than at ss_hot. C1 at 5 x 5 um forms a divider with M15's gate, so the gate sees 0.63 (ff_cold) to 0.73 (ss_hot) of the tone at rf, and the LNA's raised gain reaches the mixer's pair without widening the lock range. The range still spans more than the budget's 1.75 between ss_hot and ff_cold (2.72, section 8).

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
     - 2.02 mW
     - 1.92 mW
     - 2.18 mW
     - schematic
   * - balun
     - 1.1 mW
     - 1.04 mW
     - 1.01 mW
     - 1.06 mW
     - schematic
   * - shm
     - 1.1 mW
     - 0.29 mW
     - 0.28 mW
     - 0.31 mW
     - extracted
   * - ring_div
     - 0.4 mW
     - 0.37 mW
     - 0.36 mW
     - 0.38 mW
     - extracted
   * - div_balun
     - 0.9 mW
     - 0.38 mW
     - 0.34 mW
     - 0.41 mW
     - extracted
   * - bias_dac
     - 0.3 mW
     - 0.43 mW
     - 0.44 mW
     - 0.42 mW
     - schematic
   * - Total
     - 6.1 mW (12 mW limit)
     - 4.53 mW
     - 4.34 mW
     - 4.77 mW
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
     - 927 um2
     - 96 fF
     - Twice the free-running frequency at fixed currents, 1951 MHz at ss_hot (1750 to 3100 MHz)
   * - shm
     - 10,886 um2
     - 690 fF
     - Filter pole at 2 pF, 1.58 MHz at ss_hot (1.5 to 2.5 MHz)
   * - div_balun
     - 155 um2
     - 9.4 fF
     - LO swing, 1085 mV at ss_hot (870 mV min)
   * - Core (sum)
     - 11,968 um2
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

Each block's shortest bench was run on nominal circuits, without mismatch, at the sixteen crossings of process, supply, temperature and passives (`make crossings`, outside CI). The LNA, balun and mixer rows come from commit 6aa06c2, whose LNA, balun and mixer are those of the sign-off run, and the ring's row from the circuits of commit a3b413a. The results are given in the following table, failures included.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Block and bench
     - Result over the sixteen crossings
     - Misses
   * - LNA and RF balun, s11 and noise (schematic)
     - S11 -11.5 dB or better, NF 2.54 to 4.71 dB
     - None
   * - Mixer, filter pole at 0 and 2 pF (schematic)
     - 1.53 to 2.45 MHz
     - None
   * - Ring, DAC and LO balun, span (extracted)
     - Code 0 at 1.87 to 2.27 GHz, code 127 at 2.56 to 3.30 GHz, LSB 8.91 MHz or less
     - **LSB over the 8.5 MHz budget at the fast corners** (8.62 MHz at ff_cold, 8.91 MHz at ff_hot_high)

The -50 dBm lock range of the whole circuit was swept about each corner's code at the locked corners, at the ss and ff crossings of both temperatures and at ss_hot_low_x (the runs of `make lock-edges`, made in pieces, bench/lock_edges.spice at 20 MHz/us, which reads each edge about 2 MHz late, circuits of commit a3b413a, extracted core). The tone at M15's gate is the small-signal figure of the front_rf deck at -50 dBm (schematic front end, the same circuits). The edges are given in the following table beside the model's range at -50 dBm, against a budget of 45 to 80 MHz (52 to 62 MHz at tt), each side 22.5 MHz or more, and a largest-over-smallest ratio of 1.75.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 14 12 14

   * - Corner
     - Lower edge
     - Upper edge
     - Range, transistors
     - Range, model
     - Gate tone
     - Range per gate mV
   * - tt
     - -29.2 MHz
     - +30.3 MHz
     - 59.4 MHz
     - 56.1 MHz
     - 9.77 mV
     - 6.08 MHz
   * - ss_hot
     - **-20.7 MHz**
     - **+21.1 MHz**
     - **41.8 MHz**
     - 38.1 MHz
     - 9.10 mV
     - 4.59 MHz
   * - ss_cold
     - -27.4 MHz
     - +27.6 MHz
     - 55.0 MHz
     - 51.7 MHz
     - 9.70 mV
     - 5.67 MHz
   * - ff_cold
     - -57.4 MHz
     - +56.5 MHz
     - **113.9 MHz**
     - 110.6 MHz
     - 10.47 mV
     - 10.88 MHz
   * - ss_hot_high
     - -31.3 MHz
     - +32.6 MHz
     - 63.9 MHz
     - 
     - 10.01 mV
     - 6.38 MHz
   * - ss_cold_high
     - -37.4 MHz
     - +38.4 MHz
     - 75.8 MHz
     - 
     - 11.35 mV
     - 6.68 MHz
   * - ff_hot_low
     - -23.3 MHz
     - +24.2 MHz
     - 47.5 MHz
     - 
     - 8.07 mV
     - 5.88 MHz
   * - ff_cold_low
     - -28.1 MHz
     - +29.1 MHz
     - 57.1 MHz
     - 
     - 8.90 mV
     - 6.41 MHz
   * - ss_hot_low_x
     - **-17.9 MHz**
     - **+18.4 MHz**
     - **36.3 MHz**
     - 
     - 7.79 mV
     - 4.65 MHz

The largest range over the smallest is 2.72 at the locked corners against 1.75, and 3.14 with ss_hot_low_x. The supply moves the range as much as the process does: ff at 1.62 V and -20 C holds 57.1 MHz against 113.9 MHz at 1.98 V. At ss_hot_low_x, with the LNA's poly load and C1 at their low corner, the tone at M15's gate is 14% less than at ss_hot. M4 at 1.2 um leaves M15 enough of stage 1's fall to hold lock at the code's centre -15 and +15 MHz there (row lock_range_low_x of the crossing configuration, section 4.2). Rows lock_range and fm_gain are met at every locked corner, because the lock row needs 15 MHz a side beyond the centring error, but ss_hot and ss_hot_low_x hold under the 22.5 MHz a side that the stretch row's -60 dBm lock asks for, and the FM-to-AM gain at ff_cold is the lowest of the four because its range is the widest.

9. Mismatch
===========

The LO leakage row was run on ten fixed-seed mismatch samples at tt with the extracted core. Every sample found a centring code for 2.44 GHz at tt, and the results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Result
     - Limit
   * - LO leakage into 50 ohm
     - -89.37 to -90.24 dBm
     - -55 dBm max
   * - Centring error
     - -2.98 to 1.98 MHz
     - 5 MHz (budget)
   * - Chosen code
     - 29 to 61
     - 1 to 126
   * - Twice the free-running frequency at code 64, sigma of 10 samples (ring_mismatch block run of bench/block/ring.toml, outside CI, extracted ring, the circuits of the sign-off run)
     - **5.2%**
     - 1.3% (budget)

The band's ends were run on eight fixed-seed mismatch samples of the extracted ring with its LO balun and the DAC (ring_mismatch block run of bench/block/ring.toml with the code set, at ff_cold with the temperature set to 70 C and at ss_cold, outside CI, the circuits of the sign-off run). At ff, 1.98 V, 70 C with low passives, twice the free-running frequency at code 0 is 2.05 to 2.49 GHz, and two samples lie above 2.40 GHz, one of them at 2.49 GHz, above the whole band. At ss, 1.62 V, -20 C with high passives, code 127 gives 2.45 to 2.71 GHz, and two samples lie under 2.48 GHz. At ff, 1.98 V and 70 C code 0, and at ss, 1.62 V and -20 C code 127, can miss the 2.40 and 2.48 GHz band edges on a mismatch sample, so such a die does not reach that edge there. The span figures of sections 4 and 8 are those of nominal circuits, without mismatch.

10. Curves
==========

The curves are made by doc/plots/plots.py (`make plots`). The BER, step, GFSK and lock-range curves come from the sign-off run of commit a3b413a (its whole-circuit and GFSK configurations), the lock range's transistor points from the lock-edge sweeps of section 8, and S11 and noise figure from a sweep of the front end (bench/block/front_sweep.spice, schematic LNA and balun) at the four corners on the same circuits. The layout views are made by doc/plots/layout_png.py from the GDS that `make layout` writes.

.. figure:: plots/s11_nf.png

   S11 and noise figure of LNA and balun against frequency (schematic).

.. figure:: plots/lock_range.png

   Lock range against input power, the model's curve with the transistors' swept points at -50 dBm.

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

The following items are not met. All but the last stand in signoff/pending, which CI prints, with their best figures. The stretch row of the last item gates nothing, and sign-off prints it at every run.

- The front-end SNR is 0.25 (ff_cold) to 0.46 (tt) against 2, so the model's BER has a floor of 0.24 to 0.39 for the front end alone and 0.12 to 0.32 behind the slicer's planned pole at every input level. It is set by the baseband noise, 282 to 330 nV/rtHz (estimate) against the project's 36, whose largest part is the RF pair's flicker noise. Three recorded reworks of the NMOS pair and seven trials of a folded PMOS pair left it out of reach (design failures, sections 4.11 and 4.12), and the switching mixer that moves the RF device's baseband noise to 2.44 GHz is planned with its budget (Lirlock switching mixer plan) but not built. The raised RF drive and the narrower lock range took the SNR from 0.16 to 0.30 to 0.27 to 0.51, and M4 at 1.2 um, which holds lock at ss, 1.62 V, 70 C with low passives, widens the range and lowers it by 6 to 9% (design failures, section 5.40).
- The -50 dBm lock range misses its budget of 45 to 80 MHz at every corner with a ratio of 1.75 or less (41.8 MHz at ss_hot, 113.9 MHz at ff_cold, ratio 2.72, section 8), after the recorded attempts on the injection path (design failures, sections 5.29 to 5.36, 5.39 and 5.40).
- The step between neighbouring codes is 8.62 MHz at ff_cold and 8.91 MHz at ff_hot_high against the 8.5 MHz budget.
- The sigma of the ring frequency at code 64 under mismatch is 5.2% against a budget of 1.3% (design failures, section 5.37). Every sample of the leakage row finds a centring code for 2.44 GHz at tt, but at ff, 1.98 V, 70 C two of eight samples have code 0 above 2.40 GHz, one at 2.49 GHz, and at ss, 1.62 V, -20 C two of eight have code 127 under 2.48 GHz (section 9, and design failures, section 5.41).
- The drawn ring's wiring slows it by 23 to 26% against its bare devices, against a budget of 15%.
- The ring draws 206 uA at code 64 at tt against its 0.2 mA budget.
- n1's low level at code 0 is 0.311 V at ff_hot_high against 0.2 V (design failures, sections 5.38 and 5.40).
- Stretch row: no input level reaches a BER of 1e-3.
