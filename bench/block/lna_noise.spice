Lirlock LNA noise shares, device by device
* ============================================================================
* lna_noise.spice   noise figure and every LNA device's share
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* ----------------------------------------------------------------------------
* Source, supply and bias at mid code
* ----------------------------------------------------------------------------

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

* The whole circuit loads the front end: mixer RF pair, injection path and bias
xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp    0       2p
cloadn  outn    0       2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The source resistor makes noise at the corner's temperature. The figure is
* referred to 4kTR at 290 K instead, by taking its own share out of the input noise.
.control
noise v(xchip.xblocks.rfp, xchip.xblocks.rfn) vsource lin 1 2.44e9 2.44e9 1
setplot noise1

let total      = onoise_spectrum^2
let source_in  = inoise_spectrum^2 * onoise_rsource^2 / total
let reference  = 4 * 1.380649e-23 * 290 * 50
let factor     = 1 + (inoise_spectrum^2 - source_in) / reference
let nf_db      = 10 * log10(factor)
print nf_db

* shares of the output noise
let lg_pct        = 100 * onoise_r.xchip.xblocks.xlg.r1^2 / total
let ls_pct        = 100 * onoise_r.xchip.xblocks.xls.r1^2 / total
let source_pct    = 100 * onoise_rsource^2 / total
let lna_m1_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm1.msky130_fd_pr__nfet_01v8^2 / total
let lna_m2_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm2.msky130_fd_pr__nfet_01v8^2 / total
let lna_m3_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm3.msky130_fd_pr__nfet_01v8^2 / total
let lna_r1_pct    = 100 * (onoise_r.xchip.xblocks.xlna.xr1.rbody^2 + onoise_r.xchip.xblocks.xlna.xr1.rhead^2) / total
let lna_r2_pct    = 100 * (onoise_r.xchip.xblocks.xlna.xr2.rbody^2 + onoise_r.xchip.xblocks.xlna.xr2.rhead^2) / total
let balun_m1_pct  = 100 * onoise.m.xchip.xblocks.xbalun.xm1.msky130_fd_pr__nfet_01v8^2 / total
let balun_r1_pct  = 100 * (onoise_r.xchip.xblocks.xbalun.xr1.rbody^2 + onoise_r.xchip.xblocks.xbalun.xr1.rhead^2) / total
let balun_r2_pct  = 100 * (onoise_r.xchip.xblocks.xbalun.xr2.rbody^2 + onoise_r.xchip.xblocks.xbalun.xr2.rhead^2) / total
print source_pct lg_pct ls_pct lna_m1_pct lna_m2_pct lna_m3_pct lna_r1_pct lna_r2_pct
print balun_m1_pct balun_r1_pct balun_r2_pct

* bias devices of the LNA
let lna_m4_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm4.msky130_fd_pr__nfet_01v8^2 / total
let lna_m5_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm5.msky130_fd_pr__nfet_01v8^2 / total
let lna_m6_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm6.msky130_fd_pr__pfet_01v8^2 / total
let lna_m7_pct    = 100 * onoise.m.xchip.xblocks.xlna.xm7.msky130_fd_pr__pfet_01v8^2 / total
print lna_m4_pct lna_m5_pct lna_m6_pct lna_m7_pct
.endc

.end
