Model front run: gain from the source EMF to rf, and noise figure
* ============================================================================
* front.spice   front-end gains and noise figure at 2.44 GHz
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

vdd     vdd     0       {vdd}
iref    0       iref    20u
vc6     code6   0       {vdd}
vc5     code5   0       0
vc4     code4   0       0
vc3     code3   0       0
vc2     code2   0       0
vc1     code1   0       0
vc0     code0   0       0
vsource source  0       dc 0 ac 1
rsource source  port    50

xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp    0       2p
cloadn  outn    0       2p

* ----------------------------------------------------------------------------
* Gains and noise figure
* ----------------------------------------------------------------------------

* The noise figure is referred to 4kTR at 290 K, as in the noise bench.
.control
ac lin 1 2.44e9 2.44e9
let emf_to_rf     = abs(v(xchip.xblocks.rf) / v(source))
let emf_to_rf_deg = 180 / pi * ph(v(xchip.xblocks.rf) / v(source))
let lna_gain_db   = db(v(xchip.xblocks.rf) / v(port))
let balun_gain_db = db((v(xchip.xblocks.rfp) - v(xchip.xblocks.rfn)) / v(xchip.xblocks.rf))
print emf_to_rf emf_to_rf_deg lna_gain_db balun_gain_db

noise v(xchip.xblocks.rfp, xchip.xblocks.rfn) vsource lin 1 2.44e9 2.44e9 1
setplot noise1
let total     = onoise_spectrum^2
let source_in = inoise_spectrum^2 * onoise_rsource^2 / total
let reference = 4 * 1.380649e-23 * 290 * 50
let nf_db     = 10 * log10(1 + (inoise_spectrum^2 - source_in) / reference)
print nf_db
.endc

.end
