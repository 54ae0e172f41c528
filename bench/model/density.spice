Model density run: baseband noise density at OUTP - OUTN, 100 kHz to 1 MHz
* ============================================================================
* density.spice   baseband noise density behind the SNR and the slicer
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

* ----------------------------------------------------------------------------
* Density at the operating point
* ----------------------------------------------------------------------------

* This is an estimate, with the LO stopped as in the baseband bench, and over
* the same band, so that it reads as that bench's noise_nv_rthz.
.control
noise v(outp, outn) vsource lin 91 100e3 1e6 1
setplot previous
* sum() is shadowed by a function of the kit's models, so mean() is used
let noise_density_v_rthz = sqrt(mean(onoise_spectrum^2))
print noise_density_v_rthz
.endc

.end
