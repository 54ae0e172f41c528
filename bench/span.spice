span: twice the free-running divider frequency at codes 0 and 127
* ============================================================================
* span.spice   tuning span of the ring divider at codes 0 and 127
* ============================================================================

.param code = 0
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

* ---------------------------------------------------------------- code 0
* Ten ring cycles from 120 ns, once itune has settled. Each code has its own
* measures, so a ring that does not oscillate leaves them undefined.
alterparam code = 0
reset
tran 4p 138n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
meas tran low_first when v(ring)=$&half rise=1 td=120n
meas tran low_last when v(ring)=$&half rise=11 td=120n
let f2 = 2 * 10 / (low_last - low_first)
set f2_low = "$&f2"
destroy all

* ---------------------------------------------------------------- code 127
alterparam code = 127
reset
tran 4p 138n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
meas tran high_first when v(ring)=$&half rise=1 td=120n
meas tran high_last when v(ring)=$&half rise=11 td=120n
let f2 = 2 * 10 / (high_last - high_first)
set f2_high = "$&f2"
destroy all

* ---------------------------------------------------------------- figures
* The step is taken near 2.44 GHz, not as the mean step. The ring follows a
* power of the tuning current, so the law through both codes is solved for its
* exponent, with the DAC's code 0 current worth base_units LSBs, and its slope
* is read where twice the frequency crosses 2.44 GHz.
let base_units    = 145
let f2_code0_hz   = $f2_low
let f2_code127_hz = $f2_high
let exponent      = ln(f2_code127_hz / f2_code0_hz) / ln((base_units + 127) / base_units)
let code_centre   = base_units * ((2.44e9 / f2_code0_hz) ^ (1 / exponent) - 1)
let lsb_mhz       = exponent * 2.44e9 / (base_units + code_centre) / 1e6
print f2_code0_hz f2_code127_hz lsb_mhz
.endc
.end
