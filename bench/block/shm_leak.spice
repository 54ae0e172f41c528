shm LO leakage, bias settling, input loads and filter pole
* ============================================================================
* shm_leak.spice   LO leakage, bias settling, input loads and filter pole
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* ramp_on = 0 holds every source at its final value, for the AC runs
.param flo     = 1.22e9
.param per     = {1/flo}
.param ramp    = 10n
.param ramp_on = 1
.param edge    = 350p
.param cload   = 2p
.param ac_rf   = 1
.param ac_test = 0

vbal  vdd_bal 0 pwl(0 {vdd*(1-ramp_on)} {ramp} {vdd})
vmix  vdd_mix 0 pwl(0 {vdd*(1-ramp_on)} {ramp} {vdd})
vlo   vdd_lo  0 pwl(0 {vdd*(1-ramp_on)} {ramp} {vdd})
ibal  vdd_bal ib_bal pwl(0 {20u*(1-ramp_on)} {ramp} 20u)
imix  vdd_mix ib_mix pwl(0 {10u*(1-ramp_on)} {ramp} 10u)

vring rings 0 pulse({0.05*vdd} {0.85*vdd} {0.75*per - edge/2} {edge} {edge} {per/2 - edge} {per})
rring rings ring 2k

* LNA output with no tone
vrf   rfs 0 dc 0 ac {ac_rf}
rrf   rfs rf 500
cinj  rf  0 100f

* ----------------------------------------------------------------------------
* RF balun, LO balun, mixer and baseband load
* ----------------------------------------------------------------------------

xbal  rf rfpb rfnb ib_bal vdd_bal 0 balun
vsenp rfpb rfp 0
vsenn rfnb rfn 0
xlo   ring lop lon vdd_lo 0 div_balun
xdut  rfp rfn lop lon outp outn ib_mix vdd_mix 0 shm
cldp  outp 0 {cload}
cldn  outn 0 {cload}

* Differential test current for the filter pole
itest outn outp dc 0 ac {ac_test}

* ----------------------------------------------------------------------------
* Leakage phasors and bias settling
* ----------------------------------------------------------------------------

* The window spans 100 RF periods from 300 ns, after the bias has settled.
.control
save v(rfp) v(rfn) v(rf) v(xdut.gate5) v(xdut.src) v(xdut.tail) i(vmix) i(vbal)
let start = 300e-9
let stop  = 340.984e-9
let wrf   = 2 * pi * 2.44e9
let scale = 2 / (stop - start)

tran 4p 341n 0 4p
meas tran idd_mix avg i(vmix) from=$&start to=$&stop
meas tran idd_bal avg i(vbal) from=$&start to=$&stop
let common = (v(rfp) + v(rfn)) / 2
let xc = v(rfp) * cos(wrf * time)
let xs = v(rfp) * sin(wrf * time)
let yc = v(rfn) * cos(wrf * time)
let ys = v(rfn) * sin(wrf * time)
let zc = common * cos(wrf * time)
let zs = common * sin(wrf * time)
let rc = v(rf) * cos(wrf * time)
let rs = v(rf) * sin(wrf * time)
meas tran int_xc integ xc from=$&start to=$&stop
meas tran int_xs integ xs from=$&start to=$&stop
meas tran int_yc integ yc from=$&start to=$&stop
meas tran int_ys integ ys from=$&start to=$&stop
meas tran int_zc integ zc from=$&start to=$&stop
meas tran int_zs integ zs from=$&start to=$&stop
meas tran int_rc integ rc from=$&start to=$&stop
meas tran int_rs integ rs from=$&start to=$&stop
let leak_rfp_mv = 1e3 * scale * sqrt(int_xc^2 + int_xs^2)
let leak_rfn_mv = 1e3 * scale * sqrt(int_yc^2 + int_ys^2)
let leak_cm_mv  = 1e3 * scale * sqrt(int_zc^2 + int_zs^2)
let leak_rf_mv  = 1e3 * scale * sqrt(int_rc^2 + int_rs^2)
let shm_current_ua   = -1e6 * idd_mix
let balun_current_ua = -1e6 * idd_bal
echo "leak_rfp_mv = $&leak_rfp_mv"
echo "leak_rfn_mv = $&leak_rfn_mv"
echo "leak_cm_mv = $&leak_cm_mv"
echo "leak_rf_mv = $&leak_rf_mv"
echo "shm_current_ua = $&shm_current_ua"
echo "balun_current_ua = $&balun_current_ua"

* Settled when the RF pair's gates and the doubler's sources stay within
* 10 mV of their final level
meas tran gate_final avg v(xdut.gate5) from=$&start to=$&stop
meas tran src_final  avg v(xdut.src)   from=$&start to=$&stop
let gate_band = abs(v(xdut.gate5) - gate_final) - 0.01
let src_band  = abs(v(xdut.src) - src_final) - 0.01
meas tran gate_settle when gate_band=0 cross=last
meas tran src_settle  when src_band=0 cross=last
let settle = gate_settle
if src_settle > gate_settle
  let settle = src_settle
end
let settle_ns = 1e9 * (settle - 10e-9)
echo "bias_settle_ns = $&settle_ns"
destroy all

* ----------------------------------------------------------------------------
* Input loads at 2.44 GHz and the filter pole, at the operating point
* ----------------------------------------------------------------------------

alterparam ramp_on = 0
reset
ac lin 1 2.44e9 2.44e9
let wrf = 2 * pi * 2.44e9
let y_balun = (v(rfs) - v(rf)) / 500 / v(rf) - j(wrf * 100f)
let y_rfp   = i(vsenp) / v(rfp)
let y_rfn   = i(vsenn) / v(rfn)
let balun_in_ff   = 1e15 * imag(y_balun) / wrf
let balun_in_kohm = 1e-3 / real(y_balun)
let rfp_load_ff   = 1e15 * imag(y_rfp) / wrf
let rfp_load_kohm = 1e-3 / real(y_rfp)
let rfn_load_ff   = 1e15 * imag(y_rfn) / wrf
let rfn_load_kohm = 1e-3 / real(y_rfn)
echo "balun_in_ff = $&balun_in_ff"
echo "balun_in_kohm = $&balun_in_kohm"
echo "rfp_load_ff = $&rfp_load_ff"
echo "rfp_load_kohm = $&rfp_load_kohm"
echo "rfn_load_ff = $&rfn_load_ff"
echo "rfn_load_kohm = $&rfn_load_kohm"
destroy all

alterparam ac_rf = 0
alterparam ac_test = 1u
foreach load 0 2p
  alterparam cload = $load
  reset
  ac dec 40 100e3 100e6
  let gain = abs(v(outp) - v(outn))
  let level = gain[0] / sqrt(2)
  meas ac pole when gain=$&level fall=1
  let pole_mhz = pole / 1e6
  if $load = 0
    echo "pole_0pf_mhz = $&pole_mhz"
  else
    echo "pole_2pf_mhz = $&pole_mhz"
  end
  destroy all
end
.endc

.end
