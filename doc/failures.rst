==========================
Lirlock design failures
==========================

Each failure met in design is kept here with its cause and its fix, by block.

1. Coil model
=============

1.1 Decks stopped on an undefined pi
   ngspice defines no ``pi`` in ``.param`` expressions, so every deck that included the coil model failed. The series resistance is now written with the number itself.

2. LNA
======

2.1 Shunt MIM over half of Ct
   The first M1 (120 um) needed 0.2 pF of gate-to-source MIM to reach Ct, which is 55% of Ct and over the half that the MIM's 11.5% corner spread allows. M1 was widened to 200 um, whose own 0.28 pF leaves 85 fF of MIM with Ls at 0.8 nH.

2.2 Apparent gain loss of 4 dB at ss_hot
   In the first cut the tone at rf was 6.4 mV at 200 to 300 ns at ss_hot against 12.4 mV once settled, because the LNA was still starting up. Its settled gain moves by only 0.4 dB over the locked corners. The faster start-up of 2.5 removes the effect.

2.3 Stacked cascode bias starved at 1.62 V
   A diode stack for M2's gate removed its supply dependence, but body effect put the stack at 1.46 to 1.55 V and left the PMOS feed under 0.1 V at ss_cold, so M1 fell to 0.35 to 0.54 mA. M2's gate stays on vdd.

2.4 Slow PMOS mirror turn-on
   With L 1 and a 48 um output device, 19 uA needed about 30 ns to pull the mirror gate down from vdd. The mirror uses L 0.5 with 38 uA, which starts the charging current about 8 ns sooner.

2.5 Start-up over 400 ns
   The 20 uA gate feed charged the 4 pF DC block through a high resistance. A PMOS mirror now drives a replica at 150 uA and the feed resistor is 2.6 kohm, so the LNA settles 89 to 131 ns after the start of the ramp. A 1.4 kohm feed settles in 91 ns but lowers the input Q and raises NF to 5.7 dB at ss_hot, so the 100 ns target is missed by 31 ns to keep the noise figure.

2.6 Resistor-defined bias moved the gain the wrong way
   A mirror whose current rose as the poly resistor fell lowered the gain at the ss corners, which pair with high resistors, and raised it at ff_cold. The LNA's bias is a plain mirror from ib.

2.7 Noise figure over its budget at ss_hot
   The noise bench gave 5.01 dB at ss_hot on commit 10113ff (budget 5.0 dB, specification 6 dB), with the balun's devices at 20.8% of the output noise. A larger LNA load (2.8) lowers the balun's share, and the figure is now 4.43 dB.

2.8 Load resistor past the cascode's headroom
   The tone at rf is held by the 190 fF on the rf node rather than by RD. In the front_rf and noise decks at tt and ss_hot (trial netlists not kept), RD of 790 ohm (L 12.5) gave 9.93 mV differential at the mixer pair at tt against 10.03 mV at 650 ohm, and 930 ohm (L 15) gave 7.76 mV with 3.80 dB NF at tt and 4.88 dB at ss_hot, because M2 entered triode. RD was set to 580 ohm (L 9), which leaves M2 0.27 V over Vdsat at ss_hot and costs 2% of the drive against 650 ohm.

2.9 Narrower cascode and more M1 current
   Trials in the front_rf deck at tt and ff_cold (trial netlists not kept), all with RD of 650 ohm unless stated:

   a. M2 at W 40 with RD of 520 ohm cut the rf node from 201 to 176 fF but left the tone at rf at 7.11 mV against 7.09 mV, and S11 rose from -18.7 to -15.8 dB at tt and to -13.8 dB at ff_cold. M2 at W 60 and 50 gave 10.23 and 10.25 mV at the pair against 10.03 mV, with S11 of -17.5 and -16.7 dB at tt.
   b. M3 at 9 and 8 fingers (M1 current up by about 11% and 25%) gave 10.42 and 10.68 mV at the pair at tt, and S11 of -13.6 and -12.6 dB at ff_cold.
   c. M1 at 60 or 66 fingers with C2 cut to hold Ct gave 10.12 to 10.46 mV, and S11 down to -13.0 dB at ff_cold.

   The transconductance of the degenerated stage is set by Ls and the match, so width and current buy little, and the cascode node's pole costs what M2's drain saves. None was kept.

3. RF balun
===========

3.1 Phase error of 12.5 degrees
   The drain pole delayed outn against outp. A 40 fF MIM on the source node gives outp the same time constant, and the typical error fell to 0.3 degrees.

3.2 Bias current of 0.42 mA instead of 0.6 mA
   The replica diode was 1:20 of M1 while the current ratio was 1:30. The diode is now 1:30, with its resistor at 30 times RS.

3.3 Gain stuck near 2 dB
   With loads near 300 ohm a wider M1 added more capacitance than gm. RD and RS were raised to about 700 and 780 ohm, which gives 2.9 dB.

3.4 Wider or hotter balun
   The balun's outputs are held by the mixer's gate load, so width adds capacitance at rf and at outn faster than gain. In the front_rf deck at tt (trial netlists not kept), M1 at W 80 and 100 with 0.6 mA gave 9.34 and 8.68 mV at the pair against 10.03 mV at W 60, with phase errors of 7.3 and 12.3 degrees. W 80 at 0.8 mA (replica 1:40) gave 8.68 to 9.39 mV, with phase errors of 7.2 to 20 degrees for C2 from 2x2 to 4.5x4.5. W 40 at 0.58 mA gave 10.41 mV but 0.80 dB imbalance at ss_hot. W 45 with C2 at 4x4 was kept (10.28 mV, 0.67 dB at ss_hot).

3.5 Bias recovery slowed by the LNA's larger DC drop
   With RD at 580 ohm the rf node falls by about 0.54 V as the LNA starts, against 0.24 V before. Through the 1.8 pF coupling capacitor this pulls the balun's gate down, and the gate recovers through R4 and the replica in about 80 ns. In the power deck at tt (trial netlist not kept) the balun drew 0.44, 0.50 and 0.55 mA over 150 to 200, 200 to 250 and 300 to 350 ns, against 0.54, 0.56 and 0.57 mA on commit 10113ff, and its power read 0.98 mW. C1 was cut to 20x20 (0.8 pF), which gives 0.52, 0.56 and 0.58 mA and costs 2.5% of the drive at the pair (9.89 against 10.14 mV at tt).

4. Subharmonic mixer
====================

4.1 Weak 2f content from a square LO
   A square LO on the doubler gates left the tail current flat with 100 ps dips, so A was 5.5 mV. An RC low-pass at each doubler gate rounds the LO and brings the 2f tail current to about 0.8 of its mean.

4.2 Gain stalled by the RF pair's output resistance
   At minimum length, drain-induced barrier lowering made the pair's output resistance comparable to RL, and A stalled at 11 to 18 mV as RL grew. M5 and M6 use L 0.25.

4.3 Drains out of headroom at ss_cold
   With RL at 29 kohm the drains fell to 0.38 V at ss_cold and A dropped to 11.6 mV. RL was cut to 25 kohm.

4.4 Time constant hidden by start-up
   A fit of the filter's time constant to the conversion run failed at ss_cold, where bias start-up and common-mode settling overlap. The leakage bench now injects a differential 1 uA step after settling and fits that instead.

4.5 Doubler current following the LO
   The doubler's mean current followed the LO amplitude and the corner, from 35 to 122 uA, so A at ss_hot was 5.6 mV. The doubler's sources now sit on a 20:1 mirror MT with a bypass capacitor, which fixes the mean at about 190 uA at every corner.

4.6 Doubler gates set too low
   With the doubler's gates low, its source rose to within 50 mV of the tail and A fell to 3 mV. The doubler's gates sit at 0.85 V and the RF pair's at 1.26 V.

4.7 Square LO without its rounding
   Without RS7 and CS7 the LO at the doubler is square and the 2f depth of the tail current fell to 0.3 to 0.45. The rounding stays.

4.8 Wide RF pair in moderate inversion
   A pair of W 160 to 400 lost RF coupling to its own capacitance and ran in moderate inversion, and A fell to 4 to 5 mV. W 40 and L 0.25 gave the most.

4.9 False pole from the RF source
   The filter-pole AC run kept the RF source's AC level and read a pole of 0.18 MHz. The RF source's AC level is zero in that run.

4.10 Pole set by the pin load
   RL and RF of 41 kohm with 0.26 pF gave a pole near 15 MHz without the 2 pF pin load. A MOS gate capacitor on each output now sets the pole, 1.53 to 2.44 MHz for 0 and 2 pF at all sixteen crossings, because its capacitance moves far less with the corner than MIM.

4.11 Baseband noise over the demodulation budget
   The flat part of the baseband noise is 284 to 329 nV/rtHz at the locked corners (an estimate), against about 36 nV/rtHz for a demodulated SNR of 3.4. The RF pair's own flicker noise is 64 to 77% of it and the gate feeds 19 to 29%. The pair turns its gate-referred baseband noise into output with gm RL, but the RF only with gm RL times half the tail's 2f depth, so the ratio of signal to noise is set by the RF drive and the pair's own noise and not by RL or current. It is open after three recorded attempts, whose best noise per mV of A at the worst corner is 32.7 nV/rtHz against 1.16:

   a. Pair sizes from W 20 to 400 and L 0.15 to 1, gate feeds from 360 ohm to 7.7 kohm and tail currents from 0.2 to 0.5 mA, with the NMOS pair. None came within a factor of 10. The design kept is W 40, L 0.25, 7.7 kohm feeds (46.5 nV/rtHz per mV of A at ss_hot).
   b. A PMOS RF pair and doubler from vdd, with RL to vss. The pair's flicker noise fell to 6% of the total and the noise to 57 to 71 nV/rtHz, but A fell to 2.5 to 6 mV, because the PMOS doubler turns the same LO into much less 2f tail current. At 2.5 mV the 0.3 mV/MHz FM-to-AM gain at ss_hot would need a lock range under 29 MHz, below the 30 MHz row, so it was not kept.
   c. Quieter gate feeds and more RF from the balun. A 3.9 kohm feed with a sharper LO gave 32.7 nV/rtHz per mV of A at ss_hot, but it moved the conversion phase by 45 to 58 degrees and cut A at ff_cold by 25%. A 1.2 kohm feed pushed the balun's phase error to 5.9 degrees at ff_cold. A larger balun lowered its gain, because the topology's gain per side is already 0.87 of its ceiling of one. None of these was kept.

   The budget needs either an RF drive at the pair about 30 times larger than the LNA and balun give, or a mixer whose RF device does not see its own baseband noise at the output (a transconductor below a switching pair), which is a change of architecture.

4.12 Folded PMOS pair with A three times too small
   The first choice for a quieter phase detector was a PMOS RF pair whose joined sources are fed from vdd by a PMOS mirror and drawn down at twice the LO by the NMOS doubler, with RL to vss. Each trial ran the mixer's conversion bench (bench/block/shm_conv.spice, the RF balun and LO balun around the mixer, -55 dBm equivalent drive) and a block .noise at the operating point, at tt, on trial netlists that were not kept. The figure of merit is the baseband noise per mV of A, 25.0 nV/rtHz per mV for the NMOS mixer kept (12.3 mV, 307 nV/rtHz in the same benches), against about 2.8 for a front-end SNR of 2 at tt. The trials were:

   a. Pair W 40, L 0.5, 4.5 kohm gate feeds, 38 uA a side: 2.39 mV and 56.4 nV/rtHz (23.6 per mV). Two stacked PMOS diodes could not bias the pair, because the PMOS threshold is near 1 V, so the gate bias is one diode and a 7.5 kohm drop.
   b. Pair W 20, L 0.25, source mirror from a 40 uA reference: 5.19 mV and 59.9 nV/rtHz (11.5 per mV). Pair W 80: 4.00 mV and 65.4 nV/rtHz (16.3).
   c. Pair W 20, L 0.15: 4.71 mV and 48.8 nV/rtHz (10.4, the best). Pair W 10: 3.86 mV and 48.7 (12.6). 9 kohm feeds: 5.20 mV and 73.0 (14.0). Doubler tail 300 uA with a 450 uA source: 6.36 mV and 71.6 (11.3).

   The pair's flicker fell to 9 to 25% of the noise, and the best trial is 2.4 times quieter per mV of A than the NMOS mixer. A transient of trial b shows why A did not follow: the pair's 2f current is 1.2 times its mean, as intended, but much of it is capacitive current into the pair's gate-source and the source mirror's drain, and the pair runs in moderate inversion at its peaks. A fell by 2.4 to 5 times, so the FM-to-AM gain at ff_cold would fall to about 0.2 mV/MHz, under the specification's 0.3. Scaled from the kept mixer's figures in the same benches (G of 0.88 mV/MHz, e_n of 302 nV/rtHz and an SNR of 0.30 at tt), the best trial (c) would give G of about 0.34 mV/MHz, e_n of about 48 nV/rtHz and an SNR of about 0.7 at tt, and G of about 0.19 mV/MHz at ff_cold. These are estimates from the block runs, not whole-circuit figures. RL cannot rise to make up for it, because the output pole must stay within 1.5 to 2.5 MHz for 0 and 2 pF over the resistor corners, which holds RL plus the filter resistor near 8.4 kohm. The topology was not kept, and the fallback of section 4.13 is written up in the switching mixer plan.

4.13 Switching mixer trial limited by its 2f drive
   A first trial of the fallback (RF transconductors below a switching quad, driven by the doubler's drain voltage at twice the LO against its own low-passed mean) gave A of 8.28, 14.64 and 5.87 mV at tt, ff_cold and ss_hot, with a 2f swing of only 128 mV at the quad's gates. Wider switches (W 10, L 0.3, to hold their flicker) and 100 uA transconductors cut the swing to 87 mV and A to 6.88, 13.19, 4.50 and 7.12 mV (tt, ff_cold, ss_hot, ss_cold). The doubler's resistive load and the quad's gate capacitance set the 2f swing, and the switches' flicker reaches the output in proportion to the transconductor current over that swing. The LO-stopped .noise of the project's baseband bench holds the quad balanced, where only the switches' noise reaches the output (306 nV/rtHz), so it is no estimate for a switching mixer. Neither trial was kept.

5. Ring divider, its balun and the bias DAC
===========================================

5.1 Frequency barely following itune
   With wide starving devices (8/0.5) the charge of their source nodes set the edges, so the frequency followed itune only as about I^0.25, with a fast low-swing mode at ff. The starving devices became 0.5/0.25 in the first cut, and their later growth for mismatch brought the same effect back (5.11).

5.2 DAC compressed at ss_cold and 1.62 V
   PMOS units of 1/1 at 5 uA needed 1.3 to 1.4 V of gate drive there and pushed the NMOS mirrors into triode. The units are now PMOS 4/1 and NMOS 2/1.

5.3 DAC reference settling over 400 ns
   DAC units 2 um long made the reference node slow. Shorter units bring it to 120 ns, and the ring benches measure from 150 ns.

5.4 Ring stalled at ff_cold
   The ring sat at its DC point while the DAC started and only restarted once itune rose. The benches measure after that start.

5.5 Lock range of only 17 MHz each side
   Stage 1's own starving device at full strength shared the fall with M15. It is now weak (0.42/1), so M15 sets that fall and the range doubled.

5.6 Control-block traps
   In the ngspice control block, max() picks up a two-argument function from the kit's models, so vecmax and vecmin are used, and sum() is taken over the same way, so mean() is used. An option temp line must follow reset, which reloads the corner's temperature. The per-device noise vectors of .noise appear only when the command is given its points-per-summary argument.

5.7 Runaway at ff with long mirror diodes
   Diodes of L 2 feeding starving devices of L 0.5 gave a mirror ratio that grew at ff, so the ring ran unstarved at 3.5 to 6 GHz. The diodes share the starving devices' 0.5 um length.

5.8 Fast low-swing mode
   Strong switches with light gate caps let the ring settle into a fast low-swing mode at ff_cold_high (6.3 GHz at code 0). The switches went back to 2/4 with 1/0.5 gate capacitors on each node.

5.9 Stage-1 injection too weak
   With node capacitance six times larger, M15 at itune/2 gave a lock range of 16 MHz at tt. M15 was raised to twice itune with C1 at 200 fF, which gave 36 MHz on the block bench at tt but only 18.75 MHz at ss_hot, and in the whole circuit the divider slipped at -15 and +15 MHz at ss_hot and ss_cold. Stage 1's fall was shared with its own starving device, so M15's modulation moved the period too little. M15 and its diode M16 are now at L 0.25, stage 1 falls on M15 alone (its own starving device M4 is 0.42/0.25, about a fifth of itune), and stages 2 and 3 were raised to 9 and 10 um to hold the span. The whole circuit now holds both offsets at every locked corner. The wider range lowered the FM-to-AM gain from 1.25 to 1.75 mV/MHz to 0.51 to 0.87 mV/MHz, because the gain falls as the range grows.

5.10 Supply share below threshold
   With their gates on the IREF diode, the share devices M30 and M31 sat below threshold at every corner but ff_hot_high, so the tuning current was flat and the code-0 spread from ss_cold to ff_cold was 1.50. Their gates moved to vss, with a larger base and feed, which cut the spread to 1.25.

5.11 Ring stopped at ff and high supply
   At ff and 1.98 V with 18 uA or less of tuning current, the ring swung only 0.71 to 1.19 V about mid-rail or stopped, so its frequency was set by the inverters rather than the starving current, and at ff_hot_high it did not oscillate at code 0. The wide starving devices of L 0.5 sat in triode there, and their channel and junction capacitance on the internal source nodes set the edges. Moving the starving devices between the switch and the output cured the swing but ran the ring three to four times slow. Starving devices and mirror diodes at L 0.25 with the same widths keep full swing at every crossing and code, with stage 3 (which also drives the LO balun) at 5.5 and 4.5 times itune.

5.12 DAC compressed at 1.62 V
   The PMOS diodes of the unit feed and the sum needed 1.37 to 1.49 V at ss_cold and 1.62 V, which pushed the feed source and the base source into triode and cut the code-127 range to 12.8 uA against 16.2 uA at 1.98 V. The feed mirror is now 16/1 and the sum mirror 64/1, which leaves 0.36 and 0.42 V on those nodes and a range of 21.4 uA.

5.13 Bias outputs 35% low
   The 2.5 uA branch that feeds the PMOS bias diode came from a device of W 0.75 beside a reference diode of W 6, and the PMOS outputs from devices twice the diode's width. The narrow devices passed less than their width ratios, so ib_lna, ib_bal and ib_mix were 13, 13 and 6.4 uA instead of 20, 20 and 10 uA, the LNA ran at 0.79 mA and the noise figure reached 6.5 dB at ss_hot. The reference diode, the bias branch and the two feeds are now built from one 0.75/4 unit, and the PMOS mirror from one 2/1 unit, which gives 19.2 to 19.9 uA at the locked corners and a noise figure of 5.1 dB or less.

5.14 Ring sped up by 4% when the LO balun lost its wire loads
   Once the LO balun was drawn, its estimated wire loads left the schematic, and the ring's design runs, which still used that schematic, ran 4% faster and fell into the low-swing mode of 5.11 at ff_cold. The ring's design runs and the span rows now load the ring with the extracted LO balun, as the whole circuit does.

5.15 Mismatch of the short mirrors
   A mirror's current mismatch at a fixed current scales about as 1/L, so the L 0.25 diodes of 5.11 raised the sigma of twice the frequency at code 64 from 1.19% to 3.2% (10 samples at tt, against 1.3%). Diodes at L 0.5 beside starving devices at L 0.25 let the mirror ratio drift with the corner, as in 5.7. This is open after four recorded reworks of the ring (5.9 to 5.11 and this one), each of which kept the swing or the span before the sigma.

5.16 LSB over 10 MHz at ff_cold
   With the L 0.25 ring the step per code at ff_cold was 11.3 MHz. The DAC unit was made 15% smaller, which gives 9.7 MHz there, with codes 0 and 127 still beyond 2.35 and 2.54 GHz at every locked corner.

5.17 Span missed at two crossings
   At ff, 1.62 V and 70 C (ff_hot_low and its passives-against twin) code 0 sits at 2.48 GHz, so no code centres the ring there, because the MOS supply share barely acts at low supply. At ff_hot_high the step per code is 10.6 MHz. Both are open and stand as rows of the project's design configuration.

5.18 DAC step over two LSBs under mismatch
   In one of ten mismatch samples at tt the leakage bench's search ended at code 31, 10.57 MHz below 2.44 GHz, and code 32 was no nearer, so the step at that carry was at least 21 MHz against a mean LSB of 7.48 MHz. The DAC's units were 0.42/1 um, whose current mismatch is about 13% each. They are now 0.84/2 with their diode, which keeps every carry step under 2 LSB in all ten samples (worst 1.96). One sample still steps back by 0.65 LSB at the 31 and 95 carries, which leaves a code within one LSB of 2.44 GHz. Units of 1.68/4 would put about 13 pF on the reference and slow its settling past the search windows.

5.19 Larger injection device narrowed the lock
   M15 at 48/0.5 with C1 of 17 by 17 um cut the block-bench range at ss_hot from 16 to 8 MHz, and C1 alone at that size did the same. The extra drain capacitance on stage 1's tail absorbs the charge of the fall, so M15's current moved the period less. M15 was shortened to L 0.25 instead and made nearly the whole fall of stage 1 (5.9).

5.20 Stronger later stages spread the span at ff
   Stages 2 and 3 at 11 and 12 um held the lock at -22 and +22 MHz at ss_hot, but put code 0 at 2575 MHz at ff_cold with an LSB of 10.6 MHz, and 9.5 and 10.5 um still missed by 1 MHz. The stages are at 9 and 10 um, where the span holds at the locked corners.

5.21 Stage 1 short of full swing at fast, high-supply crossings
   With stage 1 falling on M15 alone, n1's low level at code 0 sits at 0.246 V at ff_hot_high and 0.201 V at ff_cold_high, against 0.2 V, while the other corners and codes swing to within 0.2 V of each rail. This is open and does not stop the ring or the search.

5.22 Carry extremes misread in the control block
   The compose command of ngspice read a list holding a negative step as a subtraction, so the carry bench printed wrong extremes for a sample that steps back. The extremes are now kept by comparison.

5.23 Span short with the extracted ring
   The drawn ring's wiring (7.8) slowed it by 10 to 14%, so code 127 reached only 2.230 GHz at ss_cold and 2.421 GHz at ss_hot_low, and no code centred the ring at ss_cold. The DAC's base and unit feeds and both MOS supply shares were raised (M14 12.9, M7 9.24, M30 1.13 and M31 1.89 um), which gives itune of 36 to 67 uA at ss_cold and 24 to 46 uA at ff_cold, and the span holds at every locked corner (code 127 at 2.554 GHz at ss_cold). A unit share large enough to separate the corners further (M31 at 5.67/3.9) slowed the DAC reference to 147 ns at ff_cold, past the span window, so it was dropped.

5.24 Ring not starved at ff and 1.98 V
   With code 0 cut to 18 uA at ff_cold the ring ran no slower (2.27 to 2.38 GHz) and at ff_hot_high it stopped, because below about 24 uA the inverters rather than the starving devices set the edges there. Code 0 at ff_cold is held at 24.3 uA, so code 0 at ff_hot_low (2.461 GHz) and ff_hot_high_x (2.385 GHz) stays above 2.35 GHz. This is open.

5.25 Temperature share in the base with the same slope at every corner
   At a fixed code the ring speeds up with temperature, by 5.9% at tt, 6.3% at ss and 3.2% at ff_cold from -20 to 70 C (bench drift, bench/block/ring.toml, commit 10113ff), while itune at code 64 stayed within 3% over that range. An lvt copy of the IREF diode beside a smaller M14 in the base (lvt 3.5/4 with M14 at 6.86, then lvt 5/4 with M14 at 4.27) gave a drift of 2.64 and 0.39% at tt, 4.20 and 2.59% at ss_hot and 1.62 and 4.59% at ff_cold (same bench, trial netlists not kept). The share falls by the same number of microamps at every corner, but itune at ff_cold is only 0.7 of that at ss and the ring follows it more steeply there, so ff_cold was corrected 2.3 times as much as ss and no size held both under 3%. It was not kept.

5.26 Trim node that never cut off
   The share was split off into its own node, where M30 was taken from an lvt copy of the IREF diode, so that at ff and 1.98 V M30 would outrun it and the node would stop feeding the sum. With an NMOS switch gated by vdd the drift was 0.28 and 1.21% at tt, 2.24 and 3.25% at ss_hot and 5.63 and 3.78% at ff_cold (bench drift, trial netlists not kept), and the room frequency fell by 4% at tt and ss. The switch conducts both ways, so M30's excess flowed back into the sum, and the lvt copies of the IREF diode run at about 0.45 V of overdrive and fell into triode at the sum node's 0.4 to 0.5 V at ss. A regular NMOS switch with its gate on IREF then held the node at 0.07 to 0.23 V at ss and tt, which was no better. The share is now copied from dref with about 0.2 V of overdrive, and M33 is an lvt device gated by IREF, which holds the node near 0.2 to 0.3 V and blocks once it rises.

5.27 Trim share that slowed the start
   With M32 at 8.5/2 and 10/2 the drift was 0.94 and 2.45% at tt, 0.64 and 0.30% at ss_hot and 2.07 and 2.10% at ff_cold (bench drift, trial netlists not kept), and at 8.5/2 the ring drew 199 uA at tt (bench power). At 8.5/2, however, itune at code 0 at tt was 8.9% low 80 ns after the ramp and 1.4% low at 100 ns, against 0.07 and 0.01% before (itune averaged over 10 ns windows, trial deck not kept). M30 pulls the trim node to vdd before dref is up, and at tt M32 exceeds M30 only once dref has nearly settled, which M32's 17 um2 of gate slowed further. At 4.25/1 the start was fast, but the shorter lvt device fell by only 30% over temperature against 38% at L 2. M32 is 8/1.5, which leaves itune within 0.7% of its final value 100 ns after the ramp and within 0.35% at 110 ns, at codes 0 and 127 at every locked corner (0.85% at 100 ns before, at ff_cold and code 127), and the drift under 3%.

5.28 Drift over 3% at ss and 1.98 V
   The locked corners pair the slow process with the low supply, so the drift bench was also run at ff and 1.62 V (ff_cold_low) and at ss and 1.98 V (ss_cold_high). With M30 alone taking the trim off (commit 0cb7ae7) the drift there fell from 5.89 to 1.13% and from 6.53 to only 4.22% (bench drift, bench/block/ring.toml, against commit 10113ff). M30 follows the supply more than the process. At room it carries 16.7 uA at ss and 1.98 V, 19.1 uA at ff and 1.98 V and 7.2 uA at ss and 1.62 V, so at ss and 1.98 V the trim node clipped towards 70 C and itune at code 64 fell by only 3% from -20 to 70 C, against 15% at ss and 1.62 V. M30, now 2.26/2, sits in series with M34, an lvt PMOS off pbias that grows at the fast corner, so the pair passes about the lesser of a supply share and a process share, and the trim stops only at ff and 1.98 V. M34 at 1/1 passed too little to stop it at ff_cold, where itune then fell by 7.7%, and M30 at 3.4/2 stopped it at ss and 1.98 V again, where itune fell by only 3.5% (DC sweep of itune at code 64, trial netlists not kept). With M34 at 2.5/1 the drift is 0.31% at ff_cold_low and 0.54% at ss_cold_high.

5.29 Lock range spread of 3.1 over the locked corners
   The block bench ring_inj (bench/block/inj.toml, circuit of commit 10113ff, -50 dBm as 10 mV behind 500 ohm at inj, each corner at its own centring code) gives the ranges and the injection device's bias in the following table. The gate tone is the phasor difference between runs at one and two times the tone, so the ring's own content on ginj is left out. The inversion figure is gm/I times n kT/q with n of 1.3, which is 1 in weak inversion.

   ======= ==== ========== ========= ============= ========== ======== ========= ======== ========= =========== ===============
   Corner  Code itune (uA) iinj (uA) I15 mean (uA) gm/I (1/V) Vov (mV) Inversion inj (mV) ginj (mV) Range (MHz) MHz per ginj mV
   ======= ==== ========== ========= ============= ========== ======== ========= ======== ========= =========== ===============
   tt      28   37.2       18.9      42.2          16.3       73       0.55      8.11     6.88      53.75       7.8
   ss_hot  75   53.6       27.2      44.4          13.3       120      0.51      8.07     6.92      33.75       4.9
   ss_cold 102  61.0       30.9      44.4          15.1       88       0.43      8.02     6.81      45.0        6.6
   ff_cold 21   27.9       14.2      37.2          19.5       38       0.55      8.15     6.81      105         15.4
   ======= ==== ========== ========= ============= ========== ======== ========= ======== ========= =========== ===============

   M15 is in moderate inversion at every corner (inversion coefficient about 1.5 to 3). The whole circuit's swept ranges (64.2, 40.5, 53.8 and 136 MHz) are 1.19 to 1.20 times the block figures at tt and the slow corners and 1.30 times at ff_cold. At tt the range is linear in the tone: 105 MHz at twice the tone. The range per mV at the gate differs by 2.33 between ff_cold and ss_cold. gm/I explains only 1.29 of that. The rest, 1.82, is the share of the period in which M15 conducts: its mean current over its mirrored current (4 iinj) is 0.66 at ff_cold, 0.56 at tt, 0.41 at ss_hot and 0.36 at ss_cold. Stage 1's fall takes C Vswing / I15, so the fall is short where itune is large (the slow corners) and the supply is low, and a change in M15's current moves the period less there. This is open: the range at ss_hot is under the floor of 45 MHz with no divider at all, so no attenuation at M15's gate can meet the window with today's LNA gain, and the shunt capacitor of the divider is left out until the gain rises. With a shunt C2 from ginj to vss, the tone at the gate is C1 / (C1 + C2 + 35 fF) of the tone at inj (0.85 today, with 35 fF of M15's gate and wiring), so an LNA gain raised by G dB is cancelled by C2 = (10^(G/20) - 1)(C1 + 35 fF), 235 fF for 6 dB with C1 at 200 fF. Measured per mV at inj, the block ranges are 6.6 (tt), 4.2 (ss_hot), 5.6 (ss_cold) and 12.9 MHz (ff_cold).

5.30 Wider injection device
   M15 at W 32 (nf 4) with M16 at W 8 keeps I15 at 4 iinj and raises gm/I at ss_hot from 13.3 to 16.1 per volt, but ring_inj (trial netlist not kept) gave 22.5 MHz at ss_hot against 33.75, with the gate tone down from 6.92 to 5.56 mV. At ff_cold code 0 ran at 2605 MHz, so no code centred the ring and the span row fails. The larger drain capacitance on ns1 speeds stage 1's fall and dilutes the injection, as in 5.19. Not kept.

5.31 Shorter injection device and diode
   M15 and M16 at L 0.15 (same widths) lowered M15's overdrive and gate capacitance. ring_inj (trial netlist not kept) gave 41.25 MHz at ss_hot (33.75 before) and 82.5 MHz at ff_cold (105 before), so the spread between those corners fell from 3.11 to 2.0. Twice the free-running frequency at code 127 at ss_cold fell from 2556 to 2489 MHz (span bench, same trial), under the 2.54 GHz row, because the ring runs 2.6% slower at the top code there. The shorter gate was kept with a stronger M4 (5.36).

5.32 Fixed share of iinj from IREF
   iinj made of itune / 4 (M13 at 16/1) and a fixed 10 uA from four 2/1 units on pbias gives I15 of itune + 40 uA, the same as today at tt's code. With the ring at L 0.25 (ring_inj, trial netlist not kept) the range at ss_cold rose from 45.0 to 51.25 MHz, but code 127 there reached only 2473 MHz and the centring code moved to 118. With M15 at L 0.15 the ranges at ss_hot and ff_cold did not move (41.25 and 82.5 MHz). Not kept.

5.33 Accumulation varactor at the gate
   A cap_var_lvt from ginj to a PMOS diode node fed from iinj was meant to add capacitance at the fast, high-supply corner only. The model's cosh term overflowed at both cold corners (ngspice stopped at the start of the transient), and at tt its bias sat 0.75 V into accumulation. Dropped.

5.34 PMOS capacitor biased from a replica of the ring's PMOS bias
   A PMOS capacitor (40/0.5, nf 4) from ginj to a replica of vpbias (itune / 4 into a 1/0.25 PMOS diode, 450 fF to vdd) had a source-to-gate voltage of +0.04 V at ff_cold, -0.13 V at tt and -0.28 and -0.43 V at ss_hot and ss_cold, so it never inverted. ring_inj (trial netlist not kept) gave 86.25 MHz at ff_cold (x0.82), 43.75 MHz at tt (x0.81) and 30.0 MHz at ss_cold (x0.67): its depletion capacitance was largest at the slow, cold corner. A 16/0.25 PMOS diode at itune / 4 still sat at 0.94 V at tt, so a PMOS at L 0.25 to 0.5 leaves no room between ginj (0.75 V) and a supply-referred node. Not kept.

5.35 PMOS capacitor from the gate to vdd
   A PMOS of 30/0.5 (nf 4) with its gate on ginj and source, drain and well on vdd was meant to invert only where vdd minus the gate bias exceeds its threshold (ff_cold). At ss_hot already ring_inj (trial netlist not kept) gave 16.25 MHz against 33.75, with 4.66 mV at the gate against 6.92 and the edges skewed to -5.6 and +10.6 MHz, so the run was stopped there. Not kept.

5.36 Lock range held only in part
   M15 and M16 at L 0.15 (5.31) with stage 1's own starving device M4 raised from 0.42 to 1.5 um, which brings code 127 at ss_cold back to 2563 MHz, give the block ranges in the following table (ring_inj on bench/block/inj.toml, the drawn ring with these three devices). The whole-circuit estimate scales each block figure by the ratio of 5.25.

   ======= ==== ========= =========== ============ ============================
   Corner  Code ginj (mV) Range (MHz) Before (MHz) Whole-circuit estimate (MHz)
   ======= ==== ========= =========== ============ ============================
   tt      30   7.30      45.0        53.75        54
   ss_hot  70   7.35      32.5        33.75        39
   ss_cold 101  7.31      41.25       45.0         50
   ff_cold 27   7.27      77.5        105          101
   ======= ==== ========= =========== ============ ============================

   The whole-circuit lock-edge sweep (lock_edges on bench/block/inj_chain.toml, circuit of commit a3c54f9) reads -26.4 and +27.6 MHz at tt (53.9 MHz against 64.2 before) and -52.2 and +51.8 MHz at ff_cold (104 MHz against 136, sweep started 30 MHz out). The spread between the corners falls from 3.11 to 2.38 and tt moves into its window, but ss_hot stays under 45 MHz and ff_cold over 80 MHz. M4's extra current shortens stage 1's fall and gives back at ss_hot what the short gate gained there (41.25 MHz without it). The span, the ring's swing and its current are unchanged within 1% at the locked corners. This is open.

5.37 Ring mismatch of 5.1% after the redraw
   With M15 and M16 at L 0.15, M4 at 1.5 um and C1 at 5 x 5 um, drawn and extracted (commit 6aa06c2), the ten fixed-seed samples at tt give twice the free-running frequency at code 64 from 2423 to 2889 MHz, a sigma of 5.1% (ring_mismatch on bench/block/ring.toml), against 2.8% before and the 1.3% budget. One sample lies 11.5% above the mean. On the schematic ring the same samples give 3.3%, and a trial with M16 at twice its width and iinj doubled (trial netlist not kept) gave 3.2%, so the injection diode is not the main source. The draws follow the extracted netlist's device order, so ten samples separate the two rings only coarsely. Every sample of the leakage row still finds a centring code. This is open.

5.38 Stage 1's low level at fast, high-supply crossings
   With M4 at 1.5 um, n1's low level at code 0 is 0.298 V at ff_hot_high, 0.307 V at ff_hot_high_x and 0.234 V at ff_cold_high (ring_swing on bench/block/ring_swing.toml, commit 6aa06c2), against 0.2 V, where it was 0.246 and 0.201 V before. At the locked corners and every low-supply crossing it is 0.14 V or less. The ring oscillates and the search centres it at those crossings. This is open.

5.39 Lock range window missed with the raised LNA gain
   The LNA's raised gain brings 1.37 to 1.46 times the tone to rf, so C1 was cut from 10 x 10 to 5 x 5 um, which leaves 0.69 of the tone at rf on M15's gate (front_rf at -50 dBm, 9.1 to 10.6 mV at the locked corners). The swept -50 dBm ranges (make lock-edges, commit 6aa06c2) are 55.5 MHz at tt, 39.4 at ss_hot, 51.7 at ss_cold and 111.1 at ff_cold, and 60.0, 70.6, 44.8 and 53.4 MHz at ss_hot_high, ss_cold_high, ff_hot_low and ff_cold_low, so tt sits in its window but ss_hot is under 45 MHz with 19.5 MHz on its nearer side, ff_cold is over 80 MHz, and the ratio is 2.82 against 1.75. A larger C1 would lift ss_hot over the floor only with ff_cold near 130 MHz. The supply moves the range as much as the process does (53.4 MHz for ff at 1.62 V and -20 C), so a hold must also track the supply. This is open.

5.40 Lock row missed at ss, 1.62 V, 70 C with low passives
   At ss_hot_low_x (ss, 1.62 V, 70 C, resistors and capacitors at their low corner) the whole circuit with the extracted core lost lock at the code's centre -15 and +15 MHz at -50 dBm (0.491 and 0.467 cycles of drift against 0.05, code 79, row lock_range_low_x of signoff/crossing.toml), while the swept edges read -16.9 and +17.4 MHz (lock_edges, about 2 MHz late). The tone at M15's gate is 7.79 mV there against 9.10 mV at ss_hot (front_rf at -50 dBm, schematic front end), because the LNA's poly load is lower (11.6 against 12.4 mV at rf) and C1, a MIM, divides less against M15's gate (0.67 of rf against 0.73). The lock row and the lock-edge sweeps had run only at the locked corners and the crossings of supply and temperature. A divider that does not follow the MIM corner would raise ff_cold, whose passives are also low, by as much as ss_hot_low_x, and widen the spread between ss_hot and ff_cold by that factor, so it was not tried. Two widths of M4, stage 1's own starving device, were tried (lock at -15 and +15 MHz and lock_edges at ss_hot_low_x, ber at the locked corners, span on signoff/design.toml):

   ===== ===================== ================ ===================== ====================== ====================
   M4    Drift at -15 / +15    Edges            Range at tt (swept)   Front-end SNR, tt /    Code 127 at ss_cold
         MHz (cycles)          (MHz)                                  ss_hot / ff_cold
   ===== ===================== ================ ===================== ====================== ====================
   1.5   0.491 / 0.467         -16.9 / +17.4    55.5 MHz              0.51 / 0.38 / 0.27     2.586 GHz
   1.0   0.0006 / 0.0005       -18.6 / +19.1    62.2 MHz              0.44 / 0.34 / -        2.549 GHz
   1.2   0.0014 / 0.0006       -17.9 / +18.4    59.4 MHz              0.46 / 0.35 / 0.25     2.564 GHz
   ===== ===================== ================ ===================== ====================== ====================

   At 1.0 um the range widened at tt and ss_hot by about a tenth and took the SNR there down by 14 and 12%, so it was not kept. M4 is 1.2 um: the lock holds at ss_hot_low_x, the SNR falls by 6 to 9% at the locked corners, the spread of the ranges narrows, code 127 stays above 2.54 GHz, and the ring's mismatch sigma (5.17%), step per code (8.91 MHz at most), current (206 uA) and n1's low level (0.311 V at ff_hot_high) move by 7% or less.

5.41 Band edges missed on mismatch samples at the extreme crossings
   On eight fixed-seed mismatch samples of the extracted ring with its LO balun and the DAC (ring_mismatch on bench/block/ring.toml with the code set, circuits of commit a3b413a), code 0 at ff, 1.98 V, 70 C gives 2.05 to 2.49 GHz, two samples above 2.40 GHz and one above the whole band, and code 127 at ss, 1.62 V, -20 C gives 2.45 to 2.71 GHz, two samples under 2.48 GHz. The span rows hold codes 0 and 127 only on nominal circuits, 0.13 and 0.08 GHz past the band, and the ring's mismatch (5.37) spreads both ends by 87 to 161 MHz of sigma. No fix is made yet: it waits on the ring's mismatch (open item ring_mismatch), and the Lirlock datasheet, section 9, states the miss.

6. Whole circuit
================

6.1 Search probe that never crossed zero
   The LO balun's two outputs sit at different DC levels, so the differential LO never crossed zero and the code search found no edge. The search and the lock extractor now cross the LO at its own mean.

6.2 Search several codes off the centre
   The ring's frequency bows against the code, so a straight line through codes 0 and 127 landed four codes high, 15 MHz from 2.44 GHz against a 4.2 MHz LSB, and the run failed as it must. The search now interpolates inside a shrinking bracket for up to four steps before the neighbour comparison.

6.3 Lock 340 to 420 ns after the supply ramp
   The LNA's 20 uA gate feed must charge its 4 pF DC block, so the LNA reaches full current about 400 ns after the ramp and the divider locks late. The window before the step then ended under 830 ns after lock. The step was moved to 1.35 us and the power bench averages from 500 ns. After the LNA's rework (2.5) the divider locks 155 to 290 ns after the ramp, the step sits at 1.2 us and the power bench averages from 250 ns.

6.4 Step near zero at the first tap
   With the ring node tapped at the injected stage's output, theta sat near an extremum of the phase detector's cosine, and the settled output moved by 0.01 mV/MHz between -8 and +8 MHz. Runs of all three taps with both RF polarities gave +1.16 mV/MHz at the tap n3 with the RF pair driven directly, so that tap was chosen.

6.5 Tuning range missed at the slow corners
   At ss_hot and ss_cold (1.62 V) twice the free-running frequency reaches only 2327 and 2067 MHz at code 127, so no code centres the ring and every whole-circuit row there fails at the code search. The DAC's supply-tracking current came through a poly resistor from the supply, so it fell with the supply and with the high resistor corner as well. The poly tracking was replaced by PMOS devices with grounded gates, the DAC's headroom at 1.62 V was restored (5.12) and the ring keeps full swing (5.11), so codes 0 and 127 now lie beyond 2.35 and 2.54 GHz at every locked corner.

6.6 Ring frequency spread under mismatch
   In 10 fixed-seed mismatch samples at tt, twice the frequency at code 0 ranged from 1.80 to 2.69 GHz, and five samples could not reach 2.44 GHz with the DAC as first sized. With the re-centred DAC, two of the ten samples in the sign-off run still find no centring code. The ring's mirrors and starving devices were near minimum size (W 0.42 to 1 um), so their current mismatch was large. They were sized up for mismatch (1.19% sigma at code 64), and then shortened for full swing (5.15), which leaves 3.2%.

6.7 Whole-circuit runs over their CPU budget
   The first cut's typical chain run took 11 min 5 s of CPU, mostly start-up: each of the five to seven search transients ran from the supply ramp, first to 460 ns and later to 310 ns. The search now runs one transient, which is paused at each code, has its code pins moved by alter and is resumed after 50 ns of settling (a jump from code 0 to 127 settles within 0.3 MHz in 40 ns at tt). It finds the same codes at the four locked corners within 0.07 MHz, and cuts the CPU at tt by 27% (chain), 31% (lock) and 51% (leak).

6.8 Lock-edge run killed for memory
   A lock-edge run took about 4.6 GB and was killed by the machine's memory limit. The reset command of ngspice clears the save list, and every whole-circuit deck gave its save before its resets, so each transient kept every node (3.5 GB for one chain run). Each deck now saves after its own reset and destroys the search plots once they are read, which leaves 0.15 to 0.33 GB a run.

7. Layout
=========

7.1 Gencell in the wrong edit cell
   In batch, magic::gencell reported that the box tool must be present and placed the device in the wrong edit cell when no box had been set. The scripts set a box before each device and move each instance to its place afterwards.

7.2 Guard rings in partial overlap
   The mixer's MT guard ring shared an edge with the wider ring of the filter strips, and Magic refused the partial overlap between the two cells. MT and MB were moved up 0.83 um to leave a gap.

7.3 Dummy gate pads under minimum area
   The bottom gate pads of the dummies were left unconnected and failed the metal1 minimum area rule. They are joined to the ring like the top ones.

7.4 Metal3 sheet over the whole mixer
   A box painted with its corners in the wrong order laid metal3 over the whole cell, so every net extracted as vss. It was found by extracting with one section left out at a time.

7.5 Pole 7% low after extraction
   Each series segment of the split RL and RF adds about 255 ohm of contact resistance, so RF rose from 945 to 1200 ohm and RL from 7386 to 7641 ohm, with 0.12 pF more wiring on each output. A parallel split would keep the resistance but fails LVS, because segment lengths must match there. The series split is kept, and both pole rows still pass (1.58 MHz at ss_hot with 2 pF).

7.6 MIM above the PCell's size
   The kit's MIM PCell stops at 30 um, so the 40 x 40 um CT is painted directly by the script.


7.7 Injection via stack against the source strip
   The via stack that joins C1's bottom plate to M15's gates sat 0.085 um from M15's source strip, and then 0.12 um from the gate riser, against the metal1 spacing rule. The stack was moved clear of both with metal1 filled between.

7.8 Ring slowed by its drawn wiring
   The drawn ring carries 5.8 to 6.1 fF of wiring on each ring node against the 3 fF that the schematic estimated, and about 13% of the slowdown is coupling between the nodes inside the stage columns. Twice the free-running frequency at code 64 fell by 4.6 to 12.4% against the schematic with its estimates, and by 23 to 26% against the bare devices, so at ss_cold code 127 reached only 2.230 GHz and no code centred the ring. Widening the track gap from 0.2 to 0.52 um and moving each drain riser away from its gate riser recovered 4% at tt. The tuning DAC was re-centred on the extracted ring (5.23).

8. Model
========

8.1 Ring's locked phase is not a sine
   Adler's relation gives the lock edges and the phase slope at the centre from one injection strength. The drawn ring at 10 mV of drive moves its locked phase by only 7.5 degrees for 8 MHz at the input, which a sine characteristic would give with a range of 122 MHz, while its edges lie 63 MHz apart. The tail injection acts only near the first stage's falling edge, so the phase is steep at the centre and saturates well before 90 degrees. The model keeps Adler's range from the edges and divides the locked phase by the measured ratio of the two ranges, which it calls the ring's phase division (an ideal divide-by-two ring reads 2, section 8.8).

8.2 Swept lock edges read late
   The ring run sweeps the tone at 200 MHz/us to find both edges in one short transient, and at that rate the slip detector reads each edge 6 to 10 MHz late. Each reading is taken back to a static edge by running the model's own phase equation under the same ramp and threshold.

8.3 Mixer output still settling after the supply ramp
   The first RF phase of the mixer run still moved by 0.23 mV within its 100 ns window at 950 ns, because the bias start-up is slower than the filter pole. Each window's final value is now extrapolated from three equal parts of it (Aitken's method), which recovers the settled value within 0.01 mV 200 ns after a phase step, so the run is half as long.

8.4 Kickback on the RF node
   In the whole circuit the RF node carries 7.25 mV at -55 dBm where the AC gain gives 5.27 mV, and in the mixer run it carries 4.7 mV where the tone alone is 3.3 mV, because the balun and mixer kick about 2.1 mV at twice the LO back onto it. Read from the RF node, the mixer gain came out 3.2 dB low and theta 20 degrees off, so the model step missed the transistors by 3.5 dB. That part is locked to the LO and adds only a constant to the output. The mixer run now separates the tone from it over its three RF phases, and the core run reads the tone's phase from the source and the AC phase of the front end.

8.5 Paused transients that paused again at once
   A stop condition stays set after ngspice resumes, so every resume of the stepped runs paused again at the first step. Each new stop condition now follows a delete of the old one.

8.6 Deck parameters unseen by the control block
   A .param value cannot be read in the control language, so the mixer and ring runs read an undefined amplitude and stopped. The values that the control block needs are also given as .csparam.

8.7 Step read low at the slow corners
   Set beside the model, the chain's FM-to-AM gain at ss_hot and ss_cold came out 3.4 and 2.4 dB under the model's. The output there is still settling from start-up in the window before the step (0.14 mV left at ss_hot), because the bias settles more slowly than the filter's eight time constants allow for, so the window means read the step 15 to 18% low. The mixer's bias settles with a time constant of about 130 ns at ss_hot after the supply ramp, and the window before the step (1.0 to 1.2 us) still held a start-up tail of 21% of the step at ss_hot and 13% at ss_cold. The chain now steps at 1.6 us, which leaves 0.58% and 0.28%, and the tail left in that window is printed and held to 2% of the step (rows chain_settling and model_settling). The model's step then lies within 0.9 dB of the chain's at every corner.

8.8 Ring's phase fit biased for a divide-by-two ring
   The ring run's three-point fit took a sine of the divider's own phase, where a divide-by-two ring locks with a sine of twice it, so an ideal divide-by-two ring read a phase division of 1.958 instead of 2 and the drawn ring 1.908 instead of 1.960 at tt. The fit now takes the sine of twice the divider's phase, with a known-answer test on an integrated ideal ring. The model's step fell by about 2.6%, and its error against the transistors at tt from 0.67 to 0.41 dB.

8.9 LO ripple in the GFSK eye
   The single 2 MHz pole leaves about 0.28 mV peak to peak of the LO and its harmonics at OUTP - OUTN at tt, about three quarters of the 0.37 mV eye, so single-point samples read an eye set by the carrier's phase in each bit. The eye extractor averages each sample over 16 LO periods, and the single-point eye and the ripple are printed beside it. The data slicer's post-detection low-pass must remove the ripple before its decision.

8.10 Model's GFSK output started from a modulated state
   The model's deviation cuts off the first bit's Gaussian pulse, so its first step already held about half the peak deviation, and the model's lags started settled there, while the transistors start from the unmodulated tone. The model's GFSK output now holds one step of zero deviation before the first bit. The deviation also lost its pattern's length for patterns shorter than the pulse (nine bits), which a full convolution and a centred slice now keep.

8.11 Model ring run that re-locked too slowly
   With M4 at 1.2 um the model's ring run stopped at ss_cold: the up sweep returns the tone to the centre at 600 ns, and the divider was still pulling back in, its phase moving 0.07 cycles in the 60 ns before the down sweep at 700 ns, against 0.05. The down sweep now starts at 750 ns.
