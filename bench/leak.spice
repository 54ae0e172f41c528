* leak: whole circuit, code search, no input, LO leakage into the 50 ohm source
* ============================================================================
* leak.spice   LO leakage at the RF port
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* Stimulus parameters
.param code      = 64
.param ampl      = 0
.param f_tone    = 2.44e9
.param step_hz   = 0
.param step_time = 1.03u
.param ramp_s    = 10n
.param t_rise    = 10n

* Supply, reference and code pins
vdd   vdd 0 pwl(0 0 {t_rise} {vdd})
iref  0 iref pwl(0 0 {t_rise} 20u)
vc6   code6 0 pwl(0 0 {t_rise} {vdd*(floor(code/64) - 2*floor(code/128))})
vc5   code5 0 pwl(0 0 {t_rise} {vdd*(floor(code/32) - 2*floor(code/64))})
vc4   code4 0 pwl(0 0 {t_rise} {vdd*(floor(code/16) - 2*floor(code/32))})
vc3   code3 0 pwl(0 0 {t_rise} {vdd*(floor(code/8)  - 2*floor(code/16))})
vc2   code2 0 pwl(0 0 {t_rise} {vdd*(floor(code/4)  - 2*floor(code/8))})
vc1   code1 0 pwl(0 0 {t_rise} {vdd*(floor(code/2)  - 2*floor(code/4))})
vc0   code0 0 pwl(0 0 {t_rise} {vdd*(code           - 2*floor(code/2))})

* RF tone from 50 ohm, phase continuous through the step
brf   emf 0 v = {ampl}*min(time/{t_rise}, 1)*sin(2*pi*({f_tone}*time
+ + {step_hz}*((time < {step_time}) ? 0 : ((time < {step_time} + {ramp_s})
+ ? (time - {step_time})*(time - {step_time})/(2*{ramp_s}) : (time - {step_time} - {ramp_s}/2)))))
rsrc  emf port 50

xchip port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp outp 0 2p
cloadn outn 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon) v(port)

.include bench/code_search.ngs

* Free-running at the chosen code, source silent
alterparam code = $code
reset
tran 1p 400n 0 4p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
let port = v(port)
wrdata wave.txt lo port
echo "window_start_s = 200e-9" >> record.txt
.endc
.end
