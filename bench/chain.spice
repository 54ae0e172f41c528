* chain: whole circuit, code search, then -55 dBm at the code's centre and a +1 MHz step
* ============================================================================
* chain.spice   demodulated step of the whole circuit
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* Stimulus parameters
.param code      = 64
.param ampl      = 0
.param f_tone    = 2.44e9
.param step_hz   = 0
.param step_time = 1.6u
.param ramp_s    = 10n
.param t_rise    = 10n

* Windows about the step
* The mixer's bias settles with a time constant of about 130 ns at ss_hot, slower
* than the filter, so the step waits 1.6 us for the window before it to settle.
.param window    = 200n
.param settle    = 520n
.csparam step_time = {step_time}
.csparam window    = {window}
.csparam settle    = {settle}

.include bench/front_end.spice

.control
set wr_singlescale
set wr_vecnames

.include bench/code_search.ngs

* Main run: -55 dBm available, tone at the code's centre
let ampl = 2*sqrt(2*50*1e-3*10^(-55/10))
alterparam ampl = $&ampl
alterparam code = $code
alterparam f_tone = $f2_code
alterparam step_hz = 1e6
let before_start = step_time - window
let after_start = step_time + settle
let after_stop = after_start + window
reset
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon) v(outp) v(outn) v(port) v(xchip.xblocks.rf)
tran 1p $&after_stop 0 4p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
let vout = v(outp) - v(outn)
let port = v(port)
let rf = v(xchip.xblocks.rf)
wrdata wave.txt lo vout port rf

echo "f_tone_hz = $f2_code" >> record.txt
echo "step_hz = 1e6" >> record.txt
echo "step_time_s = $&step_time" >> record.txt
echo "ramp_s = 10e-9" >> record.txt
echo "before_start_s = $&before_start" >> record.txt
echo "before_stop_s = $&step_time" >> record.txt
echo "after_start_s = $&after_start" >> record.txt
echo "after_stop_s = $&after_stop" >> record.txt
.endc
.end
