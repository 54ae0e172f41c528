ring_swing: ring node swing and frequency over the tuning code
* ============================================================================
* ring_swing.spice   ring node swing at codes 0, 8, 64 and 127
* ============================================================================

.param code = 64
.param ramp = 10n

* ---------------------------------------------------------------- supplies
* One source per block, so the supply current of each is read apart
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
* Ammeters on the tuning currents
vitune itune itune_ring 0
viinj  iinj  iinj_ring  0
xring inj itune_ring iinj_ring ring vdd_ring 0 ring_div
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
save v(ring) v(xring.n1) v(xring.n2) v(vdd_ring) i(vring)

* ---------------------------------------------------------------- code sweep
* Windows open at 120 ns, once itune has settled. Each node's margin is its
* distance from the rail at the far end of its swing, the worst of the three.
foreach c 0 8 64 127
  alterparam code = $c
  reset
  tran 4p 140n
  let top  = v(vdd_ring)[length(v(vdd_ring)) - 1]
  let half = 0.5 * top
  meas tran tfirst when v(ring)=$&half rise=1 td=120n
  meas tran tlast when v(ring)=$&half rise=4 td=120n
  meas tran n1_max max v(xring.n1) from=120n to=140n
  meas tran n1_min min v(xring.n1) from=120n to=140n
  meas tran n2_max max v(xring.n2) from=120n to=140n
  meas tran n2_min min v(xring.n2) from=120n to=140n
  meas tran n3_max max v(ring) from=120n to=140n
  meas tran n3_min min v(ring) from=120n to=140n
  meas tran iring avg i(vring) from=120n to=140n
  let f2 = 2 * 3 / (tlast - tfirst) / 1e6
  compose lows values n1_min n2_min n3_min
  compose highs values n1_max n2_max n3_max
  let low_margin  = vecmax(lows)
  let high_margin = top - vecmin(highs)
  let i_ring = -iring * 1e6
  set f2_$c   = "$&f2"
  set low_$c  = "$&low_margin"
  set high_$c = "$&high_margin"
  set iring_$c = "$&i_ring"
  destroy all
end

* ---------------------------------------------------------------- figures
let f2_code0_mhz     = $f2_0
let f2_code8_mhz     = $f2_8
let f2_code64_mhz    = $f2_64
let f2_code127_mhz   = $f2_127
let low_code0_v      = $low_0
let low_code8_v      = $low_8
let low_code64_v     = $low_64
let low_code127_v    = $low_127
let high_code0_v     = $high_0
let high_code8_v     = $high_8
let high_code64_v    = $high_64
let high_code127_v   = $high_127
let i_ring_code0_ua   = $iring_0
let i_ring_code127_ua = $iring_127
print f2_code0_mhz f2_code8_mhz f2_code64_mhz f2_code127_mhz
print low_code0_v low_code8_v low_code64_v low_code127_v
print high_code0_v high_code8_v high_code64_v high_code127_v
print i_ring_code0_ua i_ring_code127_ua
.endc
.end
