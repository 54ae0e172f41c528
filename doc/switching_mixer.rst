==============================
Lirlock switching mixer plan
==============================

1. Design
=========

The kept mixer turns the RF pair's own baseband noise into output at the pair's full gm RL, while it turns the RF into output only at gm RL times half the tail's 2f depth (Lirlock design failures, section 4.11), so its flicker noise sets a BER floor that no input level beats. A folded PMOS pair was quieter per mV of A but lost A (design failures, section 4.12). This plan is the fallback, written before it is built.

The RF drives two transconductors, M5 on rfp and M6 on rfn, whose sources sit at vss. Each drain feeds a switching pair, and the four switches form a quad that steers the two currents, crossed, into RL5 and RL6. The LO doubler M7/M8 keeps its AC-coupled, rounded gates and its mirror tail, but its joined drains now work into a resistor, so its drain carries a voltage at twice the LO (lo2). One gate of each switching pair takes lo2 and the other takes lo2's own mean through an RC low-pass (ref). The transconductors' baseband noise, flicker included, is multiplied by the switching at 2.44 GHz and leaves the baseband, and their DC currents are switched to both outputs alike, so no 2f current of the mean reaches OUTP - OUTN. The RC low-pass after the loads is kept.

Note that the specification describes a single-balanced mixer of an RF pair and a doubler pair. The form above keeps both pairs and is balanced in the RF as well, because a single transconductor on one balun output uses half the RF and switches its whole DC current into the outputs at twice the LO. The choice between the two forms is a design-review item.

2. Conversion
=============

With the quad switching fully, the phase detector's amplitude is A = (2/pi) gm V_d RL eta, where V_d is the differential RF at the transconductors' gates and eta the switching efficiency (1 for a square steering, less where the 2f drive is slow against the transconductor current). The quad steers a weak-inversion pair fully for a drive of about 4 n kT/q, 140 mV, and 250 mV of 2f amplitude at its gates keeps eta near 0.6 with the common-source capacitance of the trial.

3. Noise budget
===============

The baseband noise at OUTP - OUTN comes from four mechanisms. The following table gives each at tt for the sizes of the budget (transconductors of 100 uA and about 2.5 mS each, RL of 5 kohm with 3.4 kohm filter resistors, 250 mV of 2f drive, switches of 5 um2 gate area, 5.5 mV of differential RF at the gates at -55 dBm). Every line is an estimate.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15

   * - Mechanism
     - Rule
     - Density
   * - RL and the filter resistors
     - 2 x 4kT (RL + RF)
     - 17 nV/rtHz
   * - Transconductor thermal noise, folded by the switching
     - gm RL times 2 x 4kT gamma / gm, times 1.2 for the odd harmonics
     - 41 nV/rtHz
   * - Switch noise moving the crossings (each switch)
     - 0.64 I RL / A_lo times its gate-referred noise (about 25 nV/rtHz, flicker)
     - 32 nV/rtHz
   * - All four switches
     -
     - 64 nV/rtHz
   * - Gate feeds, shunted by the balun at 2.44 GHz
     -
     - 18 nV/rtHz
   * - Total
     -
     - 80 nV/rtHz

The budget's A is 0.637 x 2.5 mS x 5.5 mV x 5 kohm x 0.6 = 26 mV, so the noise per mV of A is 3.1 nV/rtHz, against 25 for the kept mixer and 2.8 for a front-end SNR of 2 at tt (Lirlock architecture, section 4, with the 64 MHz lock range of tt). The switches' crossing noise is the largest term. Each halving of it needs twice the 2f drive or four times the switch area, and the area loads lo2 and slows the drive, so the plan's margin is small. A lock range held to 80 MHz at ff_cold (the next change of the architecture) asks for 4.4 nV/rtHz per mV there, which the budget meets only with 2.5 times its 2f drive.

4. The 2f drive
===============

The trials (design failures, section 4.13) reached 87 to 128 mV of 2f swing with the doubler's 150 uA into a 2 to 3 kohm load, because the doubler's drains and the quad's gates hold 90 fF or more on lo2. A further transient of the doubler alone at tt, with the quad of the first trial on lo2, gave 128 mV with W 30 doubler devices at 150 uA into 2 kohm, 183 mV with W 15 devices into 4 kohm, and 229 mV with W 15 devices at 250 uA into 3 kohm, whose lo2 then sits 0.56 V under vdd. With that doubler at 250 uA, 100 uA transconductors (W 40, L 0.15), switches of W 5 and L 0.15, RL of 5 kohm and 3.4 kohm filter resistors, the conversion bench gave 200, 152, 168 and 271 mV of drive and A of 11.9, 8.7, 11.9 and 19.5 mV at tt, ss_hot, ss_cold and ff_cold, about the kept mixer's A, so eta is near 0.3. Those switches hold only 0.75 um2 of gate, so their crossing noise would be about four times the budget's, and the common-source nodes sit at 0.25 V at ss_hot, under the transconductors' saturation. The drive needs about 250 mV over every corner with switches of 5 um2. The levers are a higher doubler current inside the mixer's 0.6 mA, smaller doubler devices once the LO balun's swing is known to drive them, and switches of the least area that holds their flicker. A tuned load would solve it, but the kit gives the core no inductor.

5. Noise estimate
=================

The project's baseband estimate, .noise at the operating point with the LO stopped, holds the quad balanced, where only the switches' noise reaches the output at its highest gain and the transconductors' noise cancels. It read 306 nV/rtHz for the first trial, which is no estimate of a switching mixer. The fallback therefore needs its own estimate, labelled so, made of the mechanisms of section 3: the resistors' share from .noise at the operating point, each device's gate-referred density from .noise, and the crossing slope, the 2f drive and the switched currents from a transient of the same run. It comes with known-answer tests of its own, and with the crossing mechanism checked once against a transient with seeded noise sources of the same density.

6. Rows and risks
=================

The fallback keeps every row of the kept mixer: A large enough for row fm_gain at every corner (the budget's 26 mV is about twice the kept mixer's), theta within 45 degrees of 270 after the tap and polarity are chosen again, LO leakage at -55 dBm or less with the 2f drive now a voltage inside the mixer, the pole rows, and the headroom at 1.62 V and ss_cold (lo2 about 0.45 V under vdd, the common-source nodes about 0.55 V above vss, the outputs 0.5 V under vdd). It adds rows for the 2f drive at every corner and for the estimate's crossing term against its transient check.
