* power: whole circuit at mid code with a -55 dBm tone, supply power per block after settling
* ============================================================================
* power.spice   supply power of each block
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

.param code   = 64
.param t_rise = 10n
.param ampl   = {2*sqrt(2*50*1e-3*10^(-55/10))}

* Supply split by block
vdd    vdd 0 pwl(0 0 {t_rise} {vdd})
vlna   vdd vdd_lna  0
vbal   vdd vdd_bal  0
vmix   vdd vdd_mix  0
vring  vdd vdd_ring 0
vlo    vdd vdd_lo   0
vbias  vdd vdd_bias 0

* Reference and mid code
iref  0 iref pwl(0 0 {t_rise} 20u)
vc6   code6 0 pwl(0 0 {t_rise} {vdd})
vc5   code5 0 0
vc4   code4 0 0
vc3   code3 0 0
vc2   code2 0 0
vc1   code1 0 0
vc0   code0 0 0

* RF tone from 50 ohm
vrf   emf 0 sin(0 {ampl} 2.44g 0 0 0)
rsrc  emf port 50

xchip port iref code6 code5 code4 code3 code2 code1 code0 outp outn
+ vdd_lna vdd_bal vdd_mix vdd_ring vdd_lo vdd_bias 0 lirlock_blocks
cloadp outp 0 2p
cloadn outn 0 2p

* The LNA settles within 140 ns of the ramp at every corner, so the currents are
* averaged from 250 ns on.
.control
save v(vdd) i(vlna) i(vbal) i(vmix) i(vring) i(vlo) i(vbias)
tran 1p 350n 0 4p
meas tran lna_ua   avg i(vlna)  from=250n to=350n
meas tran bal_ua   avg i(vbal)  from=250n to=350n
meas tran mix_ua   avg i(vmix)  from=250n to=350n
meas tran ring_ua  avg i(vring) from=250n to=350n
meas tran lo_ua    avg i(vlo)   from=250n to=350n
meas tran bias_ua  avg i(vbias) from=250n to=350n
let supply = v(vdd)[length(v(vdd)) - 1]
let lna_mw   = lna_ua*supply*1e3
let balun_mw = bal_ua*supply*1e3
let shm_mw   = mix_ua*supply*1e3
let ring_mw  = ring_ua*supply*1e3
let lo_balun_mw = lo_ua*supply*1e3
let bias_mw  = bias_ua*supply*1e3
let total_mw = lna_mw + balun_mw + shm_mw + ring_mw + lo_balun_mw + bias_mw
echo "lna_mw = $&lna_mw"
echo "balun_mw = $&balun_mw"
echo "shm_mw = $&shm_mw"
echo "ring_div_mw = $&ring_mw"
echo "div_balun_mw = $&lo_balun_mw"
echo "bias_dac_mw = $&bias_mw"
echo "total_mw = $&total_mw"
.endc
.end
