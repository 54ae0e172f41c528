shm LO leakage, input loads and filter settling
* ============================================================================
* shm_leak.spice   LO leakage, input loads and filter settling
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param flo   = 1.22e9
.param per   = {1/flo}
.param edge  = 100p
.param alo   = 0.3
.param arf   = 0
.param rsrc  = 300

vdd   vdd  0    pwl(0 0 5n {vdd})
iib   vdd  ib   pwl(0 0 5n 10u)

vlop  lops 0    pulse({-alo} {alo} {0.75*per - edge/2} {edge} {edge} {per/2 - edge} {per})
vlon  lons 0    pulse({-alo} {alo} {0.25*per - edge/2} {edge} {edge} {per/2 - edge} {per})
rlop  lops lop  {rsrc}
rlon  lons lon  {rsrc}

vrfp  rfps 0    sin(0 {arf} {2*flo} 0 0 90)
vrfn  rfns 0    sin(0 {arf} {2*flo} 0 0 270)
rrfp  rfps rfp  {rsrc}
rrfn  rfns rfn  {rsrc}

* ----------------------------------------------------------------------------
* Mixer and baseband load
* ----------------------------------------------------------------------------

xdut  rfp rfn lop lon outp outn ib vdd 0 shm
cldp  outp 0    2p
cldn  outn 0    2p

* Differential test current into the outputs, stepped after the leak window
istep outn outp pulse(0 1u 500n 1n 1n 1 2)

* ----------------------------------------------------------------------------
* Phasors, input admittance and filter step
* ----------------------------------------------------------------------------

* The bias network takes up to 400 ns to charge the coupling capacitors at
* ss_cold, so the window opens at 459 ns and spans 100 RF periods. Pin
* currents are taken across the 300 ohm sources.
.control
save v(rfp) v(rfn) v(lop) v(lops) v(rfps) v(rfns) v(outp) v(outn) v(ib) i(vdd)
let start = 459.016e-9
let stop  = 500e-9
let wrf   = 2 * pi * 2.44e9
let wlo   = 2 * pi * 1.22e9
let scale = 2 / (stop - start)

* RF source off
tran 4p 664n 0 4p
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran ib_v avg v(ib) from=$&start to=$&stop
let common = (v(rfp) + v(rfn)) / 2
let xc = v(rfp) * cos(wrf * time)
let xs = v(rfp) * sin(wrf * time)
let yc = v(rfn) * cos(wrf * time)
let ys = v(rfn) * sin(wrf * time)
let zc = common * cos(wrf * time)
let zs = common * sin(wrf * time)
let lc = v(lop) * cos(wlo * time)
let ls = v(lop) * sin(wlo * time)
let ic = (v(lops) - v(lop)) / 300 * cos(wlo * time)
let is = (v(lops) - v(lop)) / 300 * sin(wlo * time)
meas tran int_xc integ xc from=$&start to=$&stop
meas tran int_xs integ xs from=$&start to=$&stop
meas tran int_yc integ yc from=$&start to=$&stop
meas tran int_ys integ ys from=$&start to=$&stop
meas tran int_zc integ zc from=$&start to=$&stop
meas tran int_zs integ zs from=$&start to=$&stop
meas tran int_lc integ lc from=$&start to=$&stop
meas tran int_ls integ ls from=$&start to=$&stop
meas tran int_ic integ ic from=$&start to=$&stop
meas tran int_is integ is from=$&start to=$&stop
let leak_rfp_mv = 1e3 * scale * sqrt(int_xc^2 + int_xs^2)
let leak_rfn_mv = 1e3 * scale * sqrt(int_yc^2 + int_ys^2)
let leak_cm_mv  = 1e3 * scale * sqrt(int_zc^2 + int_zs^2)
let lo_pin_mv   = 1e3 * scale * sqrt(int_lc^2 + int_ls^2)
let admittance  = (int_ic - j(int_is)) / (int_lc - j(int_ls))
let cin_lo_ff   = 1e15 * imag(admittance) / wlo
let rin_lo_kohm = 1e-3 / real(admittance)
let idd_ua      = -1e6 * idd
echo "leak_rfp_mv = $&leak_rfp_mv"
echo "leak_rfn_mv = $&leak_rfn_mv"
echo "leak_cm_mv = $&leak_cm_mv"
echo "lo_pin_mv = $&lo_pin_mv"
echo "cin_lo_ff = $&cin_lo_ff"
echo "rin_lo_kohm = $&rin_lo_kohm"
echo "idd_ua = $&idd_ua"

* Filter time constant from the step response at 80 and 160 ns
let diff = v(outp) - v(outn)
meas tran before avg diff from=495.902n to=500n
meas tran first  avg diff from=577.951n to=582.049n
meas tran second avg diff from=657.951n to=662.049n
let tau_ns = -80 / ln((second - before) / (first - before) - 1)
echo "tau_ns = $&tau_ns"

* RF source on, differential admittance at rfp and rfn
alterparam arf = 4m
reset
tran 4p 500n 0 4p
let vdm = (v(rfp) - v(rfn)) / 2
let idm = (v(rfps) - v(rfp) - v(rfns) + v(rfn)) / 600
let vc = vdm * cos(wrf * time)
let vs = vdm * sin(wrf * time)
let ic = idm * cos(wrf * time)
let is = idm * sin(wrf * time)
meas tran int_vc integ vc from=$&start to=$&stop
meas tran int_vs integ vs from=$&start to=$&stop
meas tran int_ic integ ic from=$&start to=$&stop
meas tran int_is integ is from=$&start to=$&stop
let admittance  = (int_ic - j(int_is)) / (int_vc - j(int_vs))
let cin_rf_ff   = 1e15 * imag(admittance) / wrf
let rin_rf_kohm = 1e-3 / real(admittance)
let rf_pin_mv   = 1e3 * scale * sqrt(int_vc^2 + int_vs^2)
echo "cin_rf_ff = $&cin_rf_ff"
echo "rin_rf_kohm = $&rin_rf_kohm"
echo "rf_pin_mv = $&rf_pin_mv"
.endc

.end
