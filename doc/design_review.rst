=============================
Lirlock design review record
=============================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete cases through it at the worst corner. The table below keeps each finding with its failing case, its severity, the fix taken and the test or run that covers it. Where nothing covers a finding yet, the table says so and names the part that will, and the item stands in the open list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A lock range sized at 45 MHz typical falls to 26 to 28 MHz at ss_hot, because the LNA gain drops 4 dB, gm15 falls as 1/T in weak inversion and the ring current rises.
     - Lock range sized for 60 to 75 MHz at typical and at least 18 MHz each side of the code's centre at every corner. M15 is biased from iinj, a fixed fraction of itune.
     - Row lock_range at the four corners (lock bench at -15 and +15 MHz). The lock-edge sweep (make lock-edges), whose edges are recorded in the README and the datasheet.
   * - R2
     - high
     - FM-to-AM gain is 3.56 A sin(theta) / L, so a 90 MHz lock range with worst-corner gains gives 0.28 mV/MHz, under the 0.3 mV/MHz limit.
     - A of 16 mV or more and theta within 45 degrees of its target at every corner, with K bounded to 4.8 to 8.4 MHz/mV.
     - Row fm_gain at every corner. The chain bench prints the tone amplitudes at the port and at rf and the LNA gain beside the row figures. A comes from the mixer block bench.
   * - R3
     - high
     - A 400 ns settling window is 3.9 time constants of the filter at ss_hot, so the start-up residual biases the step by up to 0.35 mV.
     - The window before the step ends at least 830 ns after lock, and the window after it starts 520 ns after the step.
     - Chain bench timing. The chain extractor measures the lock time and refuses the step when the window ends less than 830 ns after lock. Known-answer test of the step extractor on a step riding a decaying exponential (within 5%).
   * - R4
     - high
     - A binary search cannot fail. Where 2.44 GHz lies outside the DAC range it stops at an end code, and every row then passes about an out-of-band centre.
     - Search by codes 0 and 127, interpolation and a neighbour comparison. The run fails at an end code or with the centre more than one LSB from 2.44 GHz.
     - centre_error_mhz printed by chain, lock and leak. Tests of the centring check at both end codes and beyond one LSB. In the sign-off run the search stops at code 127 at ss_hot and ss_cold, and at an end code in two of the ten leakage mismatch samples, and every such run fails with the reason printed.
   * - R5
     - high
     - The step is -A sin(theta) dphi, so the planned theta of 90 degrees gives the wrong sign.
     - OUTP - OUTN rises with the input frequency, so theta lies at 270 plus or minus 45 degrees. The ring tap and the RF polarity are chosen from the signed step.
     - Rows function_tt_step and fm_gain, both signed.
   * - R6
     - medium
     - One 200 ns drift window passes a divider that slips just outside lock, because the phase crawls near the Adler bottleneck.
     - drift_cycles is the worst 200 ns drift over the last 1.2 us of a run of at least 1.5 us.
     - Rows lock_range, function_lock and function_tt_lock. Known-answer tests of the lock extractor on an Adler phase slipping at 1.008 and 1.02 times the lock range, from five starting phases.
   * - R7
     - medium
     - The tone rectified by M15 shifts the ring's centre by 2.2 to 4.5 MHz, and one-stage injection makes the range asymmetric.
     - Each side budgeted at 18 MHz from the code's centre, with a capacitive divider at M15's gate allowed.
     - Row lock_range tests both sides at 15 MHz. The per-corner lock-edge sweep (make lock-edges) gives both edges about the code's centre.
   * - R8
     - medium
     - The model's step had no source for A, theta or the effective injection.
     - A and the mixer phase from a transient mixer run with RF at exactly twice the LO, i_inj / I_bias from a divider lock run, theta from a core run.
     - Row model_agreement at tt (bench model, whose block runs give A and the mixer phase, the ring's injection and theta), and the model's known-answer tests. The RF node was found to carry about 2 mV at twice the LO kicked back from the balun and mixer, which the mixer run now separates from the tone (design failures 8.4).
   * - R9
     - medium
     - 127 separate DAC unit devices dominate every GHz transient, and CI passes 30 minutes.
     - Each DAC bit is one instance with m and mult of 2^k.
     - The CPU time of a typical chain run and of the whole CI are recorded in the README.
   * - R10
     - medium
     - A series DC block of 2 Ct raises M1's noise by 1/(1 - Ct/Cb)^2, and NF reaches 5.5 to 6 dB at ss_hot.
     - Series block of at least 10 Ct. The balun's noise is carried in the budget.
     - Row nf at every corner, with the largest device contributions printed by the noise bench.
   * - R11
     - low
     - An 8 MHz LSB disagreed with the range, so the model's centring error was undefined.
     - LSB of 5.5 MHz derived from the range, and the model takes the search's real error.
     - lsb_mhz printed beside centre_error_mhz. Row sensitivity (stretch, bench ber) takes each corner's own centring error.
   * - R12
     - high
     - A current-starved ring runs at about I / (N C VDD), so with a fixed IREF a fast chip at 1.62 V has code 0 above 2.44 GHz and a slow chip at 1.98 V has code 127 below it. The locked corners pair slow with low supply and fast with high supply, where the two shifts oppose, so every row could pass while such a chip has no centring code.
     - The poly tracking was replaced by MOS supply shares, and the DAC was re-centred on the extracted ring. On nominal circuits codes 0 and 127 lie beyond 2.35 and 2.54 GHz at every crossing: code 0 at 2.27 GHz or lower, code 127 at 2.564 GHz or higher (ss_cold).
     - The span bench at the sixteen crossings (make crossings) and the span rows of the project's design configuration, with code 0 held at ff_hot_low and ff_hot_high_x and code 127 at ss_cold_low_x and ss_hot_low_x. The code search in every whole-circuit bench.

2. Findings on the first cut
============================

The first whole circuit was reviewed from its netlists, its benches and its sign-off run, and the plan was changed in its budgets and benches. No requirement was eased. The table below keeps each finding with the fix taken and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - high
     - The mixer's own baseband noise (0.93 uV/rtHz at 100 kHz at tt, mostly the RF pair's 21 kohm gate feeds) was about three times the signal of 1 Mb/s GFSK, at every input level, because A and the lock range both grow with the tone.
     - Baseband noise budgeted against the FM-to-AM gain (0.034 mV/MHz for each nV/rtHz, a demodulated SNR of 3.4). The mixer was reworked: the doubler's mean current is fixed by a mirror, the gate feeds are 7.7 kohm, and the pole has its own capacitor. The flat part is now about 300 nV/rtHz against about 36, and the RF pair's own flicker noise is two thirds of it. Open.
     - Baseband bench (.noise, an estimate) at every locked corner, row baseband_noise of the project's design configuration, which stands in the open list. The model's BER (bench ber, row sensitivity, stretch) has a floor of about 0.32 at every input level, so the stretch row is missed.
   * - R14
     - high
     - Ring and mirrors near minimum size, about 5 fF on each ring node, so wiring and extraction pull the ring by tens of percent, and two of ten mismatch samples found no code.
     - Ring nodes carry about 16 fF of device capacitance, and the DAC units are 0.84/2 um. The ring's mirrors are 0.25 um long for full swing, so the sigma of twice the frequency at code 64 is 5.2% over 10 samples at tt with the extracted ring, whose injection device and diode are now 0.15 um long (budget 1.3%), and every sample finds a centring code for 2.44 GHz at tt with every carry step under 2 LSB. The drawn ring's wiring (about 6 fF a node) moved the frequency by 23 to 26% against the bare devices, over the 15% budget. Both are open.
     - The ring mismatch run (bench/block/ring_mismatch.spice), the carry run (bench/block/ring_carry.spice), both at 10 samples at tt, and row lo_leak_mismatch, whose ten samples all find a code.
   * - R15
     - high
     - The tuning span moved with the corner by more than its width, and the DAC's supply tracking through a poly resistor overcorrected at 1.62 V.
     - The poly tracking is replaced by MOS supply shares, the DAC's headroom at 1.62 V is restored, and the DAC was re-centred on the extracted ring. On nominal circuits codes 0 and 127 lie beyond 2.35 and 2.54 GHz at every crossing, with an LSB of 8.62 MHz or less at every locked corner and 8.91 MHz or less at every crossing, against the 8.5 MHz budget (open item code_step).
     - Span bench at the sixteen crossings (make crossings) and the span rows of the project's design configuration. The code search in every whole-circuit bench.
   * - R16
     - medium
     - The lock range spread to about 154 MHz at ff_cold, so the FM-to-AM gain there fell to a third of its typical value.
     - The injection current is a fixed share of itune (half), and stage 1 falls on M15, at twice itune, and on M4, at 0.6 of itune. The whole circuit holds lock at -15 and +15 MHz at every locked corner and at ss_hot_low_x with the extracted core. The swept edges give 59.4 MHz at tt, 41.8 at ss_hot, 55.0 at ss_cold and 113.9 MHz at ff_cold, so the 80 MHz ceiling is missed there (R26). Open.
     - Row lock_range, the lock-edge sweep (make lock-edges) and row fm_gain.
   * - R17
     - medium
     - The 2 MHz pole came from the 2 pF pin load, so a light load would move it about seven times.
     - A MOS gate capacitor on each output sets the pole. It lies at 1.53 to 2.44 MHz for 0 and 2 pF at all sixteen crossings.
     - The filter-pole run (bench/block/shm_pole.spice) at the crossings (make crossings).
   * - R18
     - medium
     - The whole CI run took 171 to 245 CPU-minutes, mostly because the front end reached full current about 400 ns after the supply ramp and every code search repeated that start-up.
     - The LNA settles 89 to 131 ns after the ramp and the DAC reference within 70 to 80 ns. The code search now runs one transient that is paused at each code, has its code pins moved and is resumed, and every deck saves its vectors after its own reset, which cut the CPU at tt by 27 to 51% and the memory of a run to 0.15 to 0.33 GB. The CI run with the whole core extracted took 25 min 26 s of wall time on 8 cores.
     - The CI run's wall time and the time of each bench, in the README.
   * - R19
     - low
     - Two open items were notes about tools rather than unmet figures.
     - The tool notes cover both, and the items are gone.
     - None needed.

3. Findings on the revised plan
===============================

The changed plan was reviewed once more by hand calculation against the budgets. The table below keeps those findings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R20
     - high
     - With the injection current a fixed share of itune, 60 MHz at typical falls to 33 MHz at ss_hot, so a small centre shift fails the 30 MHz row.
     - Typical lock range of 65 to 75 MHz. The LNA's gain was found to hold within 1 dB over the locked corners once settled (the first cut's 4 dB loss at ss_hot was its slow start-up), so the gain spread is no longer the main term.
     - Rows lock_range and fm_gain, and the lock-edge sweep at each corner.
   * - R21
     - medium
     - The RF pair's own shot noise spends nearly all of the baseband budget, and a poly gate feed quiet at baseband would load the RF.
     - Noise budgeted source by source at the pair. The baseband bench prints the shares of the pair, its flicker part, the gate feeds, RL, the filter resistors and the doubler.
     - Baseband bench.
   * - R22
     - medium
     - The search may leave a whole LSB, more than the half-range at -60 dBm.
     - The search keeps the nearer of the interpolated code and its neighbour, and the error is printed.
     - centre_error_mhz in every whole-circuit bench, and the ber bench, which sets the carrier off the lock centre by its corner's own error.
   * - R23
     - medium
     - The first cut used 171 to 245 CPU-minutes before the new benches, the extracted core and the faults.
     - Shorter search and main windows, and a search stepped inside one transient (R18). The whole CI run took about 190 CPU-minutes with the extracted core, as budgeted, and 25 min 26 s of wall time.
     - The CI wall time and each bench's CPU, in the README.
   * - R24
     - low
     - The typical column of the budget did not follow from its own lines.
     - SNR taken at the highest pole, and the noise budget at 36 nV/rtHz for 1.2 mV/MHz.
     - Baseband bench and row fm_gain.

4. Findings on the plan for demodulation and the additions
==========================================================

The signed-off design meets every row of the specification but cannot demodulate 1 Mb/s GFSK, so the plan was revised for a quiet phase detector, a held lock range and the calibration search, and reviewed once more against the datasheet and the design failures. The table below keeps those findings. The calibration search and the held lock range are not built yet, so their findings name the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R25
     - high
     - The ring's measured phase compression of about 1.9 was counted as a lever on the FM-to-AM gain, but an ideal divide-by-two Adler ring reads 2 in the model's terms, because the mixer sees twice the divider's phase. Without that lever, every other one at its top estimate leaves a front-end SNR of 1.7 at tt and 1.0 at ss_hot.
     - The lever is struck, and the model calls the ratio the ring's phase division. The quiet phase detector must come from the mixer. The folded PMOS pair was tried and lost A (design failures, section 4.12), so the switching mixer is planned with its budget (Lirlock switching mixer plan), and the front-end SNR stands open.
     - Model test test_ideal_divide_by_two_ring_reads_a_phase_division_of_2. The ber bench prints 3.56 A sin(theta) / L beside the model's and the chain's gain at every corner, and the front-end SNR. The baseband bench prints each source's share and its density referred to the RF pair's gates. The SNR of 2 is not met at any corner (open item).
   * - R26
     - high
     - A lock-range window of 42 to 75 MHz cannot hold, because ff_cold and ss_cold differ by 2.14 in range per volt at M15's gate and a share of iinj cannot move gm15 / I15 in weak inversion.
     - The injection device M15 and its diode are 0.15 um long, stage 1's own starving device carries 0.6 of itune, and C1 at 5 x 5 um divides the tone at M15's gate, so the raised LNA gain does not widen the range. The spread fell from 3.11 to 2.38 at block level and is 2.72 in the whole circuit's swept ranges, but the window of 45 to 80 MHz with a ratio of 1.75 is not held, because the share of the period in which M15 conducts moves more than gm15 / I15 (design failures, sections 5.29 to 5.36).
     - Partly. `make lock-edges` sweeps the locked corners and the ss and ff crossings at both temperatures, takes the tone at M15's gate from front_rf and prints the range per mV there and each budget line that is missed (lirlock/edges.py, with its tests). The window is not met (open item lock_range_budget).
   * - R27
     - high
     - A calibration search that counts the ring while the RF path is live ties on a tone on air, and can stop 21 to 37 MHz off at -50 dBm.
     - The LNA's bias is off while the search runs and comes back at done.
     - Not covered yet. The calibration search is not built; its whole-circuit run with a -50 dBm tone 10 MHz off the channel comes with it.
   * - R28
     - medium
     - CAL_DONE could not report a failure (an end code, no prescaler edge, or a count off target), and a DC-coupled differential prescaler gets no edge from lop and lon.
     - An error pin beside done, and a prescaler on one AC-coupled, self-biased LO output, rated at 2.2 GHz at every corner.
     - Not covered yet. The logic bench cases and the prescaler deck come with the calibration search.
   * - R29
     - medium
     - The 4.5 MHz centring budget was not met by the search as written at ff_cold, where the step near 2.44 GHz is 8.6 MHz.
     - Longer final windows for 0.25 MHz resolution, and the step between neighbouring codes held to 8.5 MHz or less.
     - Partly. The bench search's centring error is printed by every whole-circuit bench, and the design configuration holds the step per code at 10 MHz or less. The step is 8.62 MHz at ff_cold and 8.91 MHz at ff_hot_high against 8.5 (open item code_step). The logic bench over all 40 channels comes with the calibration search.
   * - R30
     - medium
     - Lock at -15 and +15 MHz lost at ss, 1.62 V, 70 C with low passives: 14% less tone at M15's gate.
     - M4 narrowed from 1.5 to 1.2 um.
     - Row lock_range_low_x (signoff/crossing.toml); make lock-edges sweeps there.
   * - R31
     - medium
     - Claimed beyond the runs: lock under -60 dBm, band edges under mismatch, a code held over supply.
     - Input minimum -60 dBm; claims narrowed; re-choosing the code stated.
     - Lock and ring_mismatch runs named in Lirlock datasheet, sections 3 and 9.
