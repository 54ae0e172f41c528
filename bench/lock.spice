* lock: whole circuit, code search, then -50 dBm at the code's centre plus an offset
* ============================================================================
* lock.spice   lock at either end of the range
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
.param offset_mhz = 0

* Offset carried to the control block as a node voltage
voffset offset_mhz 0 {offset_mhz}

.include bench/front_end.spice

.control
set wr_singlescale
set wr_vecnames

.include bench/code_search.ngs

* Main run: -50 dBm available at the code's centre plus the offset
let ampl = 2*sqrt(2*50*1e-3*10^(-50/10))
let f_tone = $f2_code + @voffset[dc]*1e6
alterparam ampl = $&ampl
alterparam code = $code
set f_tone = $&f_tone
alterparam f_tone = $f_tone
reset
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon) v(outp) v(outn) v(port) v(xchip.xblocks.rf)
tran 1p 1.5u 0 4p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
let vout = v(outp) - v(outn)
let port = v(port)
let rf = v(xchip.xblocks.rf)
wrdata wave.txt lo vout port rf

echo "f_tone_hz = $f_tone" >> record.txt
.endc
.end
