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
     - Row lock_range at the four corners (lock bench at -15 and +15 MHz). The lock-edge sweep that reports both edges per corner is not built yet and is listed as open.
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
     - Row lock_range tests both sides at 15 MHz. The per-corner lock-edge sweep is not built yet and is listed as open.
   * - R8
     - medium
     - The model's step had no source for A, theta or the effective injection.
     - A and the mixer phase from a transient mixer run with RF at exactly twice the LO, i_inj / I_bias from a divider lock run, theta from a core run.
     - The mixer conversion bench gives A and its phase. The model and row model_agreement are not built yet and are listed as open.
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
     - lsb_mhz printed beside centre_error_mhz. Row sensitivity (stretch) is not built yet and is listed as open.
   * - R12
     - high
     - A current-starved ring runs at about I / (N C VDD), so with a fixed IREF a fast chip at 1.62 V has code 0 above 2.44 GHz and a slow chip at 1.98 V has code 127 below it. The locked corners pair slow with low supply and fast with high supply, where the two shifts oppose, so every row could pass while such a chip has no centring code.
     - The case held in a changed form. The DAC now carries a supply-tracking current from a poly resistor, which overcorrects: at ss_hot and ss_cold (1.62 V) code 127 reaches only 2327 and 2067 MHz in the sign-off run, while at ff 1.62 V and ss 1.98 V the range covers 2.44 GHz (at ff_cold_low code 127 reaches 2488 MHz, 12 MHz short of the 2.50 GHz budget edge). The span must be sized from ring runs at all eight corners, with the tracking current taken from a source that does not follow the resistor corner. Open.
     - The ring free-running bench of the block design runs (bench/block/ring.toml), at the four locked corners and the four crossings. The code search fails at both ss corners in every whole-circuit bench, which the open list names. Rows for the frequencies of codes 0 and 127 at the crossings follow with the fix.
