Lirlock LNA tone at rf and reverse isolation
* ============================================================================
* lna_gain.spice   LNA tone at rf and reverse isolation
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* -50 dBm available from 50 ohm is a 2 mV peak EMF
.param pin_dbm = -50
.param emf     = {sqrt(8 * 50 * 1e-3 * pwr(10, pin_dbm / 10))}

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

* Whole circuit as the load of rf: RF balun, mixer and the injection path
xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp    0       2p
cloadn  outn    0       2p

* Test current into rf for the reverse transfer, off in the forward run
iback   0       xchip.xblocks.rf dc 0 ac 0

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
save v(source) v(port) v(xchip.xblocks.rf)

* forward: tone at rf
ac lin 3 2.40e9 2.48e9
let rf       = v(xchip.xblocks.rf)
let rf_mv_f  = 1000 * mag(rf)
let gain_f   = db(rf / (v(source) / 2))
meas ac rf_mv        find rf_mv_f at=2.44e9
meas ac rf_low_mv    find rf_mv_f at=2.40e9
meas ac rf_high_mv   find rf_mv_f at=2.48e9
meas ac lna_gain_db  find gain_f  at=2.44e9

* reverse: rf driven, port held by 50 ohm
alter @vsource[acmag] = 0
alter @iback[acmag]   = 1
ac lin 3 2.40e9 2.48e9
let back_f = db(v(port) / v(xchip.xblocks.rf))
meas ac reverse_db find back_f at=2.44e9
.endc

.end
