Lirlock baseband noise at the mixer output
* ============================================================================
* baseband.spice   baseband noise density and rms at OUTP - OUTN
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* ----------------------------------------------------------------------------
* Supplies, bias and code 64, no input
* ----------------------------------------------------------------------------

vlna    vdd_lna  0       {vdd}
vbal    vdd_bal  0       {vdd}
vmix    vdd_mix  0       {vdd}
vring   vdd_ring 0       {vdd}
vlo     vdd_lo   0       {vdd}
vbias   vdd_bias 0       {vdd}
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

xchip   port iref code6 code5 code4 code3 code2 code1 code0 outp outn
+       vdd_lna vdd_bal vdd_mix vdd_ring vdd_lo vdd_bias 0 lirlock_blocks
cloadp  outp     0       2p
cloadn  outn     0       2p

* ----------------------------------------------------------------------------
* Noise at the operating point
* ----------------------------------------------------------------------------

* This is an estimate. ngspice has no periodic noise analysis, so the mixer
* is taken at its operating point with the LO stopped. The doubler's sources
* sit on MT with CT to ground, so with the LO running their mean current is
* MT's current. With the LO stopped MT runs near the edge of saturation and
* passes about 12% less, which shm_current_ua shows against shm_conv.
.control
op
let shm_current_ua = -1e6 * i(vmix)
print shm_current_ua

* density, mean power from 100 kHz to 1 MHz
noise v(outp, outn) vsource lin 91 100e3 1e6 1
setplot previous
* sum() is shadowed by a function of the kit's models, so mean() is used
let total = mean(onoise_spectrum^2)
let noise_nv_rthz = 1e9 * sqrt(total)
print noise_nv_rthz

* Sources, output power in that band
let pair    = onoise.m.xchip.xcore.xmixer.xm5.msky130_fd_pr__nfet_01v8^2 + onoise.m.xchip.xcore.xmixer.xm6.msky130_fd_pr__nfet_01v8^2
let flicker = onoise.m.xchip.xcore.xmixer.xm5.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xchip.xcore.xmixer.xm6.msky130_fd_pr__nfet_01v8.1overf^2
let feed5   = onoise_r.xchip.xcore.xmixer.xrg5.rbody^2 + onoise_r.xchip.xcore.xmixer.xrg5.rhead^2
let feed    = feed5 + onoise_r.xchip.xcore.xmixer.xrg6.rbody^2 + onoise_r.xchip.xcore.xmixer.xrg6.rhead^2
let load    = onoise_r.xchip.xcore.xmixer.xrl5.rbody^2 + onoise_r.xchip.xcore.xmixer.xrl5.rhead^2 + onoise_r.xchip.xcore.xmixer.xrl6.rbody^2 + onoise_r.xchip.xcore.xmixer.xrl6.rhead^2
let filter  = onoise_r.xchip.xcore.xmixer.xrf5.rbody^2 + onoise_r.xchip.xcore.xmixer.xrf5.rhead^2 + onoise_r.xchip.xcore.xmixer.xrf6.rbody^2 + onoise_r.xchip.xcore.xmixer.xrf6.rhead^2
let doubler = onoise.m.xchip.xcore.xmixer.xm7.msky130_fd_pr__nfet_01v8^2 + onoise.m.xchip.xcore.xmixer.xm8.msky130_fd_pr__nfet_01v8^2
let tail    = onoise.m.xchip.xcore.xmixer.xmt.msky130_fd_pr__nfet_01v8^2
let share_pair_pct         = 100 * mean(pair) / total
let share_pair_flicker_pct = 100 * mean(flicker) / total
let share_gate_feed_pct    = 100 * mean(feed) / total
let share_load_pct         = 100 * mean(load) / total
let share_filter_pct       = 100 * mean(filter) / total
let share_doubler_pct      = 100 * mean(doubler) / total
let share_tail_pct         = 100 * mean(tail) / total
print share_pair_pct share_pair_flicker_pct share_gate_feed_pct share_load_pct share_filter_pct share_doubler_pct share_tail_pct

* Referred to the RF pair's gates. The feed's own noise, 4kTR, sits wholly
* on its gate at baseband, so its share at the output gives the gain.
let feed_ohm = @r.xchip.xcore.xmixer.xrg5.rbody[resistance] + @r.xchip.xcore.xmixer.xrg5.rhead[resistance]
let kelvin = @r.xchip.xcore.xmixer.xrg5.rbody[temp] + 273.15
let gain_squared = feed5 / (4 * 1.380649e-23 * kelvin * feed_ohm)
let pair_gain = sqrt(mean(gain_squared))
let gate_total_nv_rthz    = 1e9 * sqrt(mean(onoise_spectrum^2 / gain_squared))
let gate_pair_nv_rthz     = 1e9 * sqrt(mean(pair / gain_squared))
let gate_flicker_nv_rthz  = 1e9 * sqrt(mean(flicker / gain_squared))
let gate_feed_nv_rthz     = 1e9 * sqrt(mean(feed / gain_squared))
let gate_load_nv_rthz     = 1e9 * sqrt(mean(load / gain_squared))
let gate_filter_nv_rthz   = 1e9 * sqrt(mean(filter / gain_squared))
let gate_doubler_nv_rthz  = 1e9 * sqrt(mean(doubler / gain_squared))
let gate_tail_nv_rthz     = 1e9 * sqrt(mean(tail / gain_squared))
print pair_gain gate_total_nv_rthz gate_pair_nv_rthz gate_flicker_nv_rthz gate_feed_nv_rthz gate_load_nv_rthz gate_filter_nv_rthz gate_doubler_nv_rthz gate_tail_nv_rthz

* rms from 10 kHz to 100 MHz, through the low-pass
noise v(outp, outn) vsource dec 20 10e3 100e6
let rms_uv = 1e6 * onoise_total
print rms_uv
.endc

.end
