Lirlock tone at rf after the supply ramp, whole circuit
* ============================================================================
* lna_tone.spice   tone at rf over time from the supply ramp
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* -50 dBm available from 50 ohm is a 2 mV peak EMF
.param ramp = 10n
.param emf  = 2m

* ----------------------------------------------------------------------------
* Supply, reference and tone, mid code
* ----------------------------------------------------------------------------

vdd     vdd     0       pwl 0 0 {ramp} {vdd}
iref    0       iref    pwl 0 0 {ramp} 20u
vc6     code6   0       pwl 0 0 {ramp} {vdd}
vc5     code5   0       0
vc4     code4   0       0
vc3     code3   0       0
vc2     code2   0       0
vc1     code1   0       0
vc0     code0   0       0
vsource source  0       dc 0 sin(0 {emf} 2.44e9)
rsource source  port    50

xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp    0       2p
cloadn  outn    0       2p

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* The 2.44 GHz part of rf in 100 ns windows, by correlation with the tone.
* The ring runs free or locked during the run, so its kickback on rf is in it.
.control
save v(xchip.xblocks.rf)
tran 4p 500n 0 4p

let w  = 2 * pi * 2.44e9
let vc = v(xchip.xblocks.rf) * cos(w * time)
let vs = v(xchip.xblocks.rf) * sin(w * time)
meas tran c1 avg vc from=100n to=200n
meas tran s1 avg vs from=100n to=200n
meas tran c2 avg vc from=200n to=300n
meas tran s2 avg vs from=200n to=300n
meas tran c4 avg vc from=400n to=500n
meas tran s4 avg vs from=400n to=500n

let rf_100ns_mv = 2000 * sqrt(c1^2 + s1^2)
let rf_200ns_mv = 2000 * sqrt(c2^2 + s2^2)
let rf_400ns_mv = 2000 * sqrt(c4^2 + s4^2)
print rf_100ns_mv rf_200ns_mv rf_400ns_mv
.endc

.end
