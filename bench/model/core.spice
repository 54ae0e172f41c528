Model core run: code search, then the locked mixer phase at -55 dBm
* ============================================================================
* core.spice   locked phase of the RF against the LO
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

.param code      = 64
.param ampl      = 0
.param f_tone    = 2.44e9
.param step_hz   = 0
.param step_time = 1u
.param ramp_s    = 10n
.param t_rise    = 10n

.include bench/front_end.spice

.control
set wr_singlescale
set wr_vecnames

.include bench/code_search.ngs

* Tone at the code's centre. The phase is read once the front end and the lock
* have settled, 450 ns after the supply ramp; the baseband filter plays no part.
let ampl = 2*sqrt(2*50*1e-3*10^(-55/10))
alterparam ampl = $&ampl
alterparam code = $code
alterparam f_tone = $f2_code
reset
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon) v(xchip.xblocks.rf)
tran 1p 600n 0 4p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
let rf = v(xchip.xblocks.rf)
wrdata wave.txt lo rf

echo "f_tone_hz = $f2_code" >> record.txt
echo "power_dbm = -55" >> record.txt
echo "window_start_s = 450e-9" >> record.txt
echo "window_stop_s = 600e-9" >> record.txt
.endc
.end
