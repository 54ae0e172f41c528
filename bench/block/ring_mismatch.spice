ring_mismatch: twice the free-running divider frequency at code 64
* ============================================================================
* ring_mismatch.spice   ring frequency at code 64, one mismatch sample
* ============================================================================

.param code = 64
.param ramp = 10n

* ---------------------------------------------------------------- supplies
vring  vdd_ring  0 pwl 0 0 {ramp} {vdd}
vbal   vdd_bal   0 pwl 0 0 {ramp} {vdd}
vdac   vdd_dac   0 pwl 0 0 {ramp} {vdd}
vref   vdd_ref   0 pwl 0 0 {ramp} {vdd}
iref   vdd_ref   iref pwl 0 0 {ramp} 20u

* ---------------------------------------------------------------- code pins
vc6 code6 0 pwl 0 0 {ramp} {vdd*(floor(code/64)  - 2*floor(code/128))}
vc5 code5 0 pwl 0 0 {ramp} {vdd*(floor(code/32)  - 2*floor(code/64))}
vc4 code4 0 pwl 0 0 {ramp} {vdd*(floor(code/16)  - 2*floor(code/32))}
vc3 code3 0 pwl 0 0 {ramp} {vdd*(floor(code/8)   - 2*floor(code/16))}
vc2 code2 0 pwl 0 0 {ramp} {vdd*(floor(code/4)   - 2*floor(code/8))}
vc1 code1 0 pwl 0 0 {ramp} {vdd*(floor(code/2)   - 2*floor(code/4))}
vc0 code0 0 pwl 0 0 {ramp} {vdd*(floor(code/1)   - 2*floor(code/2))}

* ---------------------------------------------------------------- blocks
xdac  iref code6 code5 code4 code3 code2 code1 code0 itune iinj ib_lna ib_bal ib_mix
+     vdd_dac 0 bias_dac
xring inj itune iinj ring vdd_ring 0 ring_div
xbal  ring lop lon vdd_bal 0 div_balun

* ---------------------------------------------------------------- loads
* LNA output impedance, no tone
rsrc  inj 0 500

* Mixer doubler gates through shm's coupling network, 40 fF each (estimate)
clop  lop 0 40f
clon  lon 0 40f

* Diodes of the other blocks' bias inputs
xlna  ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbld  ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmix  ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
save v(ring) v(vdd_ring)

* Ten ring cycles from 120 ns, once itune has settled
tran 4p 138n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
meas tran mid_first when v(ring)=$&half rise=1 td=120n
meas tran mid_last when v(ring)=$&half rise=11 td=120n
let f2_code64_mhz = 2 * 10 / (mid_last - mid_first) / 1e6
print f2_code64_mhz
.endc
.end
