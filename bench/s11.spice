Lirlock input match and front-end gains
* ============================================================================
* s11.spice   input match, LNA and balun gains
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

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
vsource source  0       dc 0 ac 1
rsource source  port    50

* The whole circuit loads the front end: mixer RF pair, injection path and bias
xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp    0       2p
cloadn  outn    0       2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
save v(source) v(port) v(xchip.xblocks.rf) v(xchip.xblocks.rfp) v(xchip.xblocks.rfn)
ac lin 31 2.3e9 2.6e9

let rf        = v(xchip.xblocks.rf)
let rfp       = v(xchip.xblocks.rfp)
let rfn       = v(xchip.xblocks.rfn)
let s11_db    = db(2 * v(port) / v(source) - 1)
let lna_db    = db(rf / v(port))
let balun_db  = db((rfp - rfn) / rf)
let ratio_db  = db(rfp / rfn)
let error_deg = 180 / pi * ph(-rfp / rfn)

meas ac s11_max_db            max  s11_db    from=2.40e9 to=2.48e9
meas ac lna_gain_db           find lna_db    at=2.44e9
meas ac balun_gain_db         find balun_db  at=2.44e9
meas ac balun_imbalance_db    find ratio_db  at=2.44e9
meas ac balun_phase_error_deg find error_deg at=2.44e9
.endc

.end
