Lirlock RF drive at the mixer pair and at the injection gate
* ============================================================================
* front_rf.spice   RF levels, match and balance into the mixer
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* -55 dBm available from 50 ohm is a 1.12 mV peak EMF
.param pin_dbm = -55
.param pin     = {pin_dbm}
.param emf     = {sqrt(8 * 50 * 1e-3 * pwr(10, pin / 10))}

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
vsource source  0       dc 0 ac {emf}
rsource source  port    50

xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp    0       2p
cloadn  outn    0       2p

* Test current into rf for its node impedance, off in the forward run
iback   0       xchip.xblocks.rf dc 0 ac 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
* headroom, vds over vdsat
op
let m1_margin_v    = @m.xchip.xblocks.xlna.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xchip.xblocks.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin_v    = @m.xchip.xblocks.xlna.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xchip.xblocks.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let balun_margin_v = @m.xchip.xblocks.xbalun.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xchip.xblocks.xbalun.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let rf_dc_v        = v(xchip.xblocks.rf)
let m1_ma          = 1000 * @m.xchip.xblocks.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
print m1_margin_v m2_margin_v balun_margin_v rf_dc_v m1_ma

save v(source) v(port) v(xchip.xblocks.rf) v(xchip.xblocks.rfp) v(xchip.xblocks.rfn)
+ v(xchip.xblocks.xcore.xmixer.gate5) v(xchip.xblocks.xcore.xmixer.gate6)
+ v(xchip.xblocks.xcore.xring.ginj)

* forward, 2.40 to 2.48 GHz
ac lin 9 2.40e9 2.48e9
let rf        = v(xchip.xblocks.rf)
let rfp       = v(xchip.xblocks.rfp)
let rfn       = v(xchip.xblocks.rfn)
let pair      = v(xchip.xblocks.xcore.xmixer.gate5) - v(xchip.xblocks.xcore.xmixer.gate6)
let s11_db    = db(2 * v(port) / v(source) - 1)
let lna_db    = db(rf / v(port))
let avail_db  = db(rf / (v(source) / 2))
let balun_db  = db((rfp - rfn) / rf)
let ratio_db  = abs(db(rfp / rfn))
let error_deg = abs(180 / pi * ph(-rfp / rfn))
let rf_mv_f   = 1000 * mag(rf)
let rfpn_mv_f = 1000 * mag(rfp - rfn)
let pair_mv_f = 1000 * mag(pair)
let inj_mv_f  = 1000 * mag(v(xchip.xblocks.xcore.xring.ginj))

meas ac s11_max_db          max  s11_db    from=2.40e9 to=2.48e9
meas ac lna_gain_db         find lna_db    at=2.44e9
meas ac lna_avail_db        find avail_db  at=2.44e9
meas ac balun_gain_db       find balun_db  at=2.44e9
meas ac imbalance_max_db    max  ratio_db  from=2.40e9 to=2.48e9
meas ac phase_error_max_deg max  error_deg from=2.40e9 to=2.48e9
meas ac rf_mv               find rf_mv_f   at=2.44e9
meas ac rfpn_mv             find rfpn_mv_f at=2.44e9
meas ac pair_gate_mv        find pair_mv_f at=2.44e9
meas ac inj_gate_mv         find inj_mv_f  at=2.44e9

* impedance at rf, source held by 50 ohm
alter @vsource[acmag] = 0
alter @iback[acmag]   = 1
ac lin 1 2.44e9 2.44e9
let z_rf = v(xchip.xblocks.rf)
let rf_zmag_ohm = mag(z_rf)
let rf_zdeg     = 180 / pi * ph(z_rf)
let rf_r_ohm    = 1 / real(1 / z_rf)
let rf_c_ff     = 1e15 * imag(1 / z_rf) / (2 * pi * 2.44e9)
print rf_zmag_ohm rf_zdeg rf_r_ohm rf_c_ff
.endc

.end
