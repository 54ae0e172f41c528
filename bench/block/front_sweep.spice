Lirlock input match and noise figure across the band
* ============================================================================
* front_sweep.spice   S11 and NF from 2.3 to 2.6 GHz for the datasheet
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

* The noise figure is referred to 4kTR at 290 K, as in the noise bench.
.control
set wr_singlescale
set wr_vecnames
ac lin 31 2.3e9 2.6e9
let s11_db = db(2 * v(port) / v(source) - 1)
wrdata s11.txt s11_db
meas ac s11_max_db max s11_db from=2.40e9 to=2.48e9

noise v(xchip.xblocks.rfp, xchip.xblocks.rfn) vsource lin 31 2.3e9 2.6e9 1
setplot noise1
let source_in = inoise_spectrum^2 * onoise_rsource^2 / onoise_spectrum^2
let reference = 4 * 1.380649e-23 * 290 * 50
let nf_db     = 10 * log10(1 + (inoise_spectrum^2 - source_in) / reference)
wrdata nf.txt nf_db
.endc

.end
