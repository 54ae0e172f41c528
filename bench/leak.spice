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

.include bench/front_end.spice

.control
set wr_singlescale
set wr_vecnames

.include bench/code_search.ngs

* Free-running at the chosen code, source silent
alterparam code = $code
reset
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon) v(port)
tran 1p 300n 0 4p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
let port = v(port)
wrdata wave.txt lo port
echo "window_start_s = 200e-9" >> record.txt
.endc
.end
