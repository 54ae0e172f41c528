* ============================================================================
* front_end.spice   whole circuit with its pins, RF source and loads
* ============================================================================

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

* RF tone from 50 ohm. The frequency moves by step_hz from step_time, along a
* linear ramp of ramp_s, with the phase continuous.
brf   emf 0 v = {ampl}*min(time/{t_rise}, 1)*sin(2*pi*({f_tone}*time
+ + {step_hz}*((time < {step_time}) ? 0 : ((time < {step_time} + {ramp_s})
+ ? (time - {step_time})*(time - {step_time})/(2*{ramp_s}) : (time - {step_time} - {ramp_s}/2)))))
rsrc  emf port 50

* Chip and pin loads
xchip port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp outp 0 2p
cloadn outn 0 2p
