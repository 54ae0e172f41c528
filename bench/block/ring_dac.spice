ring_dac: tuning current at codes 0 and 127 into the ring
* ============================================================================
* ring_dac.spice   DAC output currents and headroom at the corner's supply
* ============================================================================

.param code = 0

* ---------------------------------------------------------------- supplies
* DC supplies: the operating point alone is wanted, and the ring sits at its
* metastable point, which leaves the mirror diodes where they idle.
vring  vdd_ring  0 {vdd}
vbal   vdd_bal   0 {vdd}
vdac   vdd_dac   0 {vdd}
vref   vdd_ref   0 {vdd}
iref   vdd_ref   iref 20u

* ---------------------------------------------------------------- code pins
vc6 code6 0 {vdd*(floor(code/64)  - 2*floor(code/128))}
vc5 code5 0 {vdd*(floor(code/32)  - 2*floor(code/64))}
vc4 code4 0 {vdd*(floor(code/16)  - 2*floor(code/32))}
vc3 code3 0 {vdd*(floor(code/8)   - 2*floor(code/16))}
vc2 code2 0 {vdd*(floor(code/4)   - 2*floor(code/8))}
vc1 code1 0 {vdd*(floor(code/2)   - 2*floor(code/4))}
vc0 code0 0 {vdd*(floor(code/1)   - 2*floor(code/2))}

* ---------------------------------------------------------------- blocks
xdac  iref code6 code5 code4 code3 code2 code1 code0 itune iinj ib_lna ib_bal ib_mix
+     vdd_dac 0 bias_dac
vitune itune itune_ring 0
viinj  iinj  iinj_ring  0
xring inj itune_ring iinj_ring ring vdd_ring 0 ring_div
xbal  ring lop lon vdd_bal 0 div_balun

* ---------------------------------------------------------------- loads
rsrc  inj 0 500
clop  lop 0 40f
clon  lon 0 40f
xlna  ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbld  ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmix  ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control

* ---------------------------------------------------------------- code 0
* Each operating point is a new plot, so results are carried as strings
alterparam code = 0
reset
op
let itune_now = i(vitune) * 1e6
let sum_now   = v(xdac.sum)
set itune_low = "$&itune_now"
set sum_low   = "$&sum_now"

* ---------------------------------------------------------------- code 127
alterparam code = 127
reset
op
let itune_now  = i(vitune) * 1e6
let sum_now    = v(xdac.sum)
let vpbias_now = v(xring.vpbias)
set itune_high  = "$&itune_now"
set sum_high    = "$&sum_now"
set vpbias_high = "$&vpbias_now"

* ---------------------------------------------------------------- figures
let itune_code0_ua   = $itune_low
let itune_code127_ua = $itune_high
let dac_range_ua     = itune_code127_ua - itune_code0_ua
let sum_code0_v      = $sum_low
let sum_code127_v    = $sum_high
let vpbias_code127_v = $vpbias_high
print itune_code0_ua itune_code127_ua dac_range_ua sum_code0_v sum_code127_v vpbias_code127_v
.endc
.end
