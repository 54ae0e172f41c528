Model baseband run: mixer noise density, its rms through the low-pass, and the pole
* ============================================================================
* baseband.spice   baseband noise and low-pass pole at OUTP - OUTN
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

vdd     vdd      0       {vdd}
iref    0        iref    20u
vc6     code6    0       {vdd}
vc5     code5    0       0
vc4     code4    0       0
vc3     code3    0       0
vc2     code2    0       0
vc1     code1    0       0
vc0     code0    0       0
vsource source   0       dc 0 ac 1
rsource source   port    50

xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd 0 lirlock
cloadp  outp     0       2p
cloadn  outn     0       2p

* Differential test current for the pole, silent in the noise analysis
itest   outn     outp    dc 0 ac 0

* ----------------------------------------------------------------------------
* Noise and pole at the operating point
* ----------------------------------------------------------------------------

* This is an estimate. ngspice has no periodic noise analysis, so the mixer
* is taken at its operating point with the LO stopped, as in the baseband bench.
.control
* density over the baseband bench's band, so it reads as its noise_nv_rthz
noise v(outp, outn) vsource lin 91 100e3 1e6 1
setplot previous
* sum() is shadowed by a function of the kit's models, so mean() is used
let noise_density_v_rthz = sqrt(mean(onoise_spectrum^2))
print noise_density_v_rthz

noise v(outp, outn) vsource dec 20 10e3 100e6
let noise_rms_v = onoise_total
print noise_rms_v

alter @itest[acmag] = 1u
alter @vsource[acmag] = 0
ac dec 40 100e3 100e6
let gain  = abs(v(outp) - v(outn))
let level = gain[0] / sqrt(2)
meas ac pole_hz when gain=$&level fall=1
.endc

.end
