ring_inj: injection strength and lock range at the centring code
* ============================================================================
* ring_inj.spice   injection device, gate tone and lock range at the centre
* ============================================================================

.param code = 64
.param amp  = 10m
.param tone_on = 0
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
vitune itune itune_ring 0
xring inj itune_ring iinj ring vdd_ring 0 ring_div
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
let t_open   = 120e-9
let t_window = 95e-9
let twopi    = 6.283185307179586

* ---------------------------------------------------------------- centring code
* Codes 0 and 127 give the power law of span.spice, whose centre is then
* measured with its neighbour towards 2.44 GHz, and the nearer one is kept.
foreach c 0 127
  alterparam code = $c
  reset
  save v(ring) v(vdd_ring)
  tran 4p 138n
  let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
  meas tran ta when v(ring)=$&half rise=1 td=120n
  meas tran tb when v(ring)=$&half rise=11 td=120n
  let f2 = 2 * 10 / (tb - ta)
  set f2_$c = "$&f2"
  destroy all
end
let base_units  = 145
let exponent    = ln($f2_127 / $f2_0) / ln((base_units + 127) / base_units)
let code_est    = base_units * ((2.44e9 / $f2_0) ^ (1 / exponent) - 1)
let code_try    = floor(code_est + 0.5)
if code_try < 1
  let code_try = 1
end
if code_try > 126
  let code_try = 126
end
let best_code  = code_try
let best_error = 1e12
let tries = 0
while tries < 2
  alterparam code = $&code_try
  reset
  save v(ring) v(vdd_ring)
  tran 4p 138n
  let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
  meas tran ta when v(ring)=$&half rise=1 td=120n
  meas tran tb when v(ring)=$&half rise=11 td=120n
  let f2 = 2 * 10 / (tb - ta)
  if abs(f2 - 2.44e9) < best_error
    let best_error = abs(f2 - 2.44e9)
    let best_code  = code_try
    let best_f2    = f2
  end
  if f2 < 2.44e9
    let code_try = code_try + 1
  else
    let code_try = code_try - 1
  end
  destroy all
  let tries = tries + 1
end
let centre_code = best_code

* ---------------------------------------------------------------- free-running
* Longer window at the chosen code, with the bias and M15's own figures
alterparam code = $&centre_code
alterparam tone_on = 0
reset
save v(ring) v(vdd_ring) v(xring.ginj) i(vitune)
save @m.xring.xm16.msky130_fd_pr__nfet_01v8[id] @m.xring.xm16.msky130_fd_pr__nfet_01v8[gm]
save @m.xring.xm16.msky130_fd_pr__nfet_01v8[vgs] @m.xring.xm16.msky130_fd_pr__nfet_01v8[vth]
save @m.xring.xm15.msky130_fd_pr__nfet_01v8[id]
tran 4p 220n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
meas tran tfree1 when v(ring)=$&half rise=1 td=120n
meas tran tfree2 when v(ring)=$&half rise=61 td=120n
let f2 = 2 * 60 / (tfree2 - tfree1)
set f2free = "$&f2"
meas tran itune_avg avg i(vitune) from=120n to=215n
meas tran i16_avg avg @m.xring.xm16.msky130_fd_pr__nfet_01v8[id] from=120n to=215n
meas tran gm16_avg avg @m.xring.xm16.msky130_fd_pr__nfet_01v8[gm] from=120n to=215n
meas tran vgs16_avg avg @m.xring.xm16.msky130_fd_pr__nfet_01v8[vgs] from=120n to=215n
meas tran vth16_avg avg @m.xring.xm16.msky130_fd_pr__nfet_01v8[vth] from=120n to=215n
meas tran i15_avg avg @m.xring.xm15.msky130_fd_pr__nfet_01v8[id] from=120n to=215n
meas tran vg_dc avg v(xring.ginj) from=120n to=215n
set itune_v = "$&itune_avg"
set i16_v = "$&i16_avg"
set gm16_v = "$&gm16_avg"
set vov_v = "$&vgs16_avg"
set vth_v = "$&vth16_avg"
set i15_v = "$&i15_avg"
set vg_v = "$&vg_dc"

* Ring's own content at twice its frequency on M15's gate
let t_end = t_open + floor(t_window * f2) / f2
set t_open_v = "$&t_open"
set t_end_v = "$&t_end"
set twopi_v = "$&twopi"
linearize v(xring.ginj)
let inside = (time ge $t_open_v) and (time lt $t_end_v)
let x      = v(xring.ginj) - mean(v(xring.ginj) * inside) / mean(inside)
let re     = 2 * mean(x * cos($twopi_v * $f2free * time) * inside) / mean(inside)
let im     = 2 * mean(x * sin($twopi_v * $f2free * time) * inside) / mean(inside)
let kick   = sqrt(re * re + im * im)
set kick_v = "$&kick"
destroy all

* ---------------------------------------------------------------- gate tone
* Tone at the free-running centre, where the ring is locked with no phase
* offset. The ring's own content at that frequency is the same at both tone
* levels, so the phasor difference between 1 and 2 times amp is the tone alone.
let fc = $f2free
alterparam fin = $&fc
foreach level 1 2
  alterparam tone_on = $level
  reset
  save v(ring) v(vdd_ring) v(inj) v(xring.ginj)
  tran 4p 220n
  let t_end = t_open + floor(t_window * fc) / fc
  set t_end_v = "$&t_end"
  linearize v(xring.ginj) v(inj)
  let inside = (time ge $t_open_v) and (time lt $t_end_v)
  let cosine = cos($twopi_v * $f2free * time) * inside
  let sine   = sin($twopi_v * $f2free * time) * inside
  let value  = 2 * mean(v(xring.ginj) * cosine) / mean(inside)
  set gate_re_$level = "$&value"
  let value  = 2 * mean(v(xring.ginj) * sine) / mean(inside)
  set gate_im_$level = "$&value"
  let value  = 2 * mean(v(inj) * cosine) / mean(inside)
  set inj_re_$level = "$&value"
  let value  = 2 * mean(v(inj) * sine) / mean(inside)
  set inj_im_$level = "$&value"
  destroy all
end
let gate_re = $gate_re_2 - $gate_re_1
let gate_im = $gate_im_2 - $gate_im_1
let inj_re  = $inj_re_2 - $inj_re_1
let inj_im  = $inj_im_2 - $inj_im_1
let gate    = sqrt(gate_re * gate_re + gate_im * gate_im)
let input   = sqrt(inj_re * inj_re + inj_im * inj_im)
* Phase of the gate tone against the tone at inj, in degrees
let gate_lag = (atan(gate_im / gate_re) - atan(inj_im / inj_re)) * 360 / twopi
set gate_v = "$&gate"
set input_v = "$&input"
set lag_v = "$&gate_lag"

* ---------------------------------------------------------------- edge search
* Bisection between a locked and an unlocked offset (MHz at the input), as in
* ring_lock.spice
alterparam tone_on = 1
let f2_free_mhz = $f2free / 1e6
let span     = 80
let steps    = 6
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
    save v(ring) v(vdd_ring)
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

* ---------------------------------------------------------------- figures
let f2_code0_mhz    = $f2_0 / 1e6
let f2_code127_mhz  = $f2_127 / 1e6
let itune_ua        = $itune_v * 1e6
let i15_ua          = $i15_v * 1e6
let iinj_ua         = $i16_v * 1e6
let gm_over_i       = $gm16_v / $i16_v
let vov_mv          = ($vov_v - $vth_v) * 1e3
let vg_dc_mv        = $vg_v * 1e3
let kick_mv         = $kick_v * 1e3
let gate_tone_mv    = $gate_v * 1e3
let inj_tone_mv     = $input_v * 1e3
let gate_phase_deg  = $lag_v
let lock_below_mhz  = -edge_low
let lock_above_mhz  = edge_high
let lock_range_mhz  = edge_high - edge_low
let range_per_gate_mv = lock_range_mhz / gate_tone_mv
let range_per_inj_mv  = lock_range_mhz / inj_tone_mv
print centre_code f2_free_mhz f2_code0_mhz f2_code127_mhz
print itune_ua iinj_ua i15_ua gm_over_i vov_mv vg_dc_mv
print kick_mv gate_tone_mv inj_tone_mv gate_phase_deg
print lock_below_mhz lock_above_mhz lock_range_mhz range_per_gate_mv range_per_inj_mv
.endc
.end
