* lock_edges: whole circuit, code search, then -50 dBm swept out from the code's centre
* ============================================================================
* lock_edges.spice   one edge of the -50 dBm lock range
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* Stimulus parameters
.param code      = 64
.param ampl      = 0
.param f_tone    = 2.44e9
.param step_hz   = 0
.param step_time = 0.8u
.param ramp_s    = 2.5u
.param t_rise    = 10n
.param direction = 1
.param start_mhz = 10

* Sweep direction and start carried to the control block as node voltages
vdirection direction 0 {direction}
vstart     start_mhz 0 {start_mhz}

.include bench/front_end.spice

.control
set wr_singlescale
set wr_vecnames

.include bench/code_search.ngs

* Main run: lock start_mhz off the centre, then sweep 50 MHz outwards at
* 20 MHz/us. The divider slips about 2 MHz past its edge at this rate.
let ampl = 2*sqrt(2*50*1e-3*10^(-50/10))
let sign = @vdirection[dc]
let f_tone = $f2_code + sign*@vstart[dc]*1e6
let step_hz = sign*50e6
alterparam ampl = $&ampl
alterparam code = $code
set f_tone = $&f_tone
alterparam f_tone = $f_tone
set step_hz = $&step_hz
alterparam step_hz = $step_hz
reset
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon)
tran 1p 3.3u 0 4p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
wrdata wave.txt lo

echo "f_tone_hz = $f_tone" >> record.txt
echo "step_hz = $step_hz" >> record.txt
echo "step_time_s = 0.8e-6" >> record.txt
echo "ramp_s = 2.5e-6" >> record.txt
.endc
.end
