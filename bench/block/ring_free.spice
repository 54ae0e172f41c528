ring_free: free-running divider frequency over the tuning code
* ============================================================================
* ring_free.spice   free-running ring frequency at codes 0, 64 and 127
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
save v(ring) v(lop) v(lon) i(vring) i(vbal) i(vdac) v(vdd_ring) i(vitune) i(viinj)
+ v(xdac.dref) v(xdac.sum)

* ---------------------------------------------------------------- code sweep
* Windows open at 120 ns, once itune has settled
foreach c 0 64 127
  alterparam code = $c
  reset
  tran 4p 170n
  let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
  meas tran tfirst when v(ring)=$&half rise=1 td=120n
  meas tran tlast when v(ring)=$&half rise=25 td=120n
  meas tran iring avg i(vring) from=120n to=170n
  meas tran ibal avg i(vbal) from=120n to=170n
  meas tran idac avg i(vdac) from=120n to=170n
  let f2 = 2 * 24 / (tlast - tfirst) / 1e6
  set f2_$c = "$&f2"
  if $c = 64
    meas tran lop_max max v(lop) from=120n to=170n
    meas tran lop_min min v(lop) from=120n to=170n
    meas tran lon_max max v(lon) from=120n to=170n
    meas tran lon_min min v(lon) from=120n to=170n
    meas tran lop_mean avg v(lop) from=120n to=170n
    meas tran lon_mean avg v(lon) from=120n to=170n
    meas tran itune_mean avg i(vitune) from=120n to=170n
    meas tran iinj_mean avg i(viinj) from=120n to=170n

    * Settling: last time the DAC reference and the itune mirror gate leave
    * 1% of their final levels. The ring's ripple on itune itself exceeds 1%.
    meas tran vdref_end avg v(xdac.dref) from=160n to=170n
    meas tran vsum_end avg v(xdac.sum) from=160n to=170n
    let vdref_band  = 0.99 * vdref_end
    let vsum_band   = 1.01 * vsum_end
    meas tran t_dref when v(xdac.dref)=$&vdref_band cross=last
    meas tran t_sum when v(xdac.sum)=$&vsum_band cross=last
    let lop_mid = 0.5 * (lop_max + lop_min)
    let lon_mid = 0.5 * (lon_max + lon_min)
    meas tran tlop when v(lop)=$&lop_mid rise=1 td=120n
    let tfrom = tlop - 200e-12
    meas tran tlon when v(lon)=$&lon_mid fall=1 td=$&tfrom
    let lop_pp_mv  = (lop_max - lop_min) * 1e3
    let lon_pp_mv  = (lon_max - lon_min) * 1e3
    let lo_skew_ps = (tlon - tlop) * 1e12
    let lop_dc     = lop_mean
    let lon_dc     = lon_mean
    let itune_ua   = itune_mean * 1e6
    let iinj_ua    = iinj_mean * 1e6
    let t_dref_ns  = (t_dref - 10e-9) * 1e9
    let t_sum_ns   = (t_sum - 10e-9) * 1e9
    compose settle_all values $&t_dref_ns $&t_sum_ns
    let settle_ns  = vecmax(settle_all)
    let i_ring_ua  = -iring * 1e6
    let i_balun_ua = -ibal * 1e6
    let i_dac_ua   = -idac * 1e6
    print i_ring_ua i_balun_ua i_dac_ua lop_pp_mv lon_pp_mv lop_dc lon_dc lo_skew_ps
    print itune_ua iinj_ua settle_ns t_dref_ns t_sum_ns
  end
  destroy all
end

* ---------------------------------------------------------------- figures
let f2_code0_mhz   = $f2_0
let f2_code64_mhz  = $f2_64
let f2_code127_mhz = $f2_127
* Mean step over the code range, span.spice gives the step near 2.44 GHz
let lsb_mhz        = (f2_code127_mhz - f2_code0_mhz) / 127
print f2_code0_mhz f2_code64_mhz f2_code127_mhz lsb_mhz
.endc
.end
