ring_lock: divide-by-two lock range of the ring divider at the input
* ============================================================================
* ring_lock.spice   lock range and division ratio of the ring divider
* ============================================================================

.param code = 64
.param amp  = 10m
.param tone_on = 1
.param fin  = 2.44g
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

* ---------------------------------------------------------------- tone and loads
* LNA output: 500 ohm source, 10 mV is -50 dBm at the input
vtone tone 0 dc 0 sin(0 {amp*tone_on} {fin})
rsrc  tone inj 500

* RF balun input on the same net, 50 fF (load estimate)
crf   inj 0 50f

* Mixer doubler gates through shm's coupling network, 40 fF each (estimate)
clop  lop 0 40f
clon  lon 0 40f

* Diodes of the other blocks' bias inputs
xlna  ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbld  ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmix  ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
save v(ring) v(vdd_ring)

* itune settles about 80 ns after the supply ramp, so every window opens at 120 ns
let t_open   = 120e-9
let t_window = 95e-9
let span     = 80
let steps    = 6

* ---------------------------------------------------------------- free-running
alterparam tone_on = 0
reset
tran 4p 200n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
meas tran tfree1 when v(ring)=$&half rise=1 td=120n
meas tran tfree2 when v(ring)=$&half rise=61 td=120n
let f2 = 2 * 60 / (tfree2 - tfree1)
set f2free = "$&f2"
destroy all
let f2_free_mhz = $f2free / 1e6

* ---------------------------------------------------------------- edge search
* Side -1 finds the lower edge, side 1 the upper one. Each step halves the
* bracket between a locked and an unlocked offset (MHz at the input). Lock
* means under 0.05 divider cycles of drift against half the tone in the window.
alterparam tone_on = 1
let edge_low = 0
let edge_high = 0
let side = -1
while side < 2
  let locked = 0
  let open = side * span
  let n = 0
  while n < steps
    let off = (locked + open) / 2
    let f = f2_free_mhz * 1e6 + off * 1e6
    alterparam fin = $&f
    reset
    tran 4p 220n
    let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
    let cycles = floor(t_window * f / 2) + 1
    meas tran ta when v(ring)=$&half rise=1 td=$&t_open
    meas tran tb when v(ring)=$&half rise=$&cycles td=$&t_open
    let drift = ((tb - ta) - (cycles - 1) * 2 / f) * f / 2
    set driftv = "$&drift"
    destroy all
    if abs($driftv) < 0.05
      let locked = off
    else
      let open = off
    end
    let n = n + 1
  end
  if side < 0
    let edge_low = (locked + open) / 2
  else
    let edge_high = (locked + open) / 2
  end
  let side = side + 2
end

* ---------------------------------------------------------------- division ratio
* Tone periods per divider period at the centre, over the 95 ns window
let fc = f2_free_mhz * 1e6
alterparam fin = $&fc
reset
tran 4p 220n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
let cycles = floor(t_window * fc / 2) + 1
meas tran tc1 when v(ring)=$&half rise=1 td=$&t_open
meas tran tc2 when v(ring)=$&half rise=$&cycles td=$&t_open
let ratio = (tc2 - tc1) / (cycles - 1) * fc
set ratiov = "$&ratio"
destroy all

* ---------------------------------------------------------------- figures
let lock_low_mhz   = f2_free_mhz + edge_low
let lock_high_mhz  = f2_free_mhz + edge_high
let lock_range_mhz = edge_high - edge_low
let lock_below_mhz = -edge_low
let lock_above_mhz = edge_high
let division_ratio = $ratiov
print f2_free_mhz lock_low_mhz lock_high_mhz lock_range_mhz lock_below_mhz lock_above_mhz division_ratio
.endc
.end
