* gfsk: whole circuit, code search, then 1 Mb/s GFSK at -55 dBm on the code's centre
* ============================================================================
* gfsk.spice   eye of a fixed GFSK pattern through the whole circuit
* ============================================================================

.include netlist/coil.spice
.include netlist/core.spice
.include netlist/lirlock.spice

* Stimulus parameters
.param code      = 64
.param ampl      = 0
.param f_tone    = 2.44e9
.param step_hz   = 0
.param step_time = 1.2u
.param ramp_s    = 10n
.param t_rise    = 10n
.param gfsk_ampl = 0

.include bench/front_end.spice

* Modulated tone
* The front end's own source stays at zero, so its 50 ohm still terminates the
* port, and the GFSK tone enters as that source's Norton current (EMF over 50 ohm),
* because only a B source can carry the PWL phase.
.include bench/gfsk_phase.spice
bgfsk 0 port i = {gfsk_ampl}/50*min(time/{t_rise}, 1)*sin(2*pi*{f_tone}*time + v(gfsk_phase))

.control
set wr_singlescale
set wr_vecnames

.include bench/code_search.ngs

* Main run: -55 dBm available, the pattern from 1.2 us, run to the last judged bit
let gfsk_ampl = 2*sqrt(2*50*1e-3*10^(-55/10))
alterparam gfsk_ampl = $&gfsk_ampl
alterparam code = $code
alterparam f_tone = $f2_code
reset
save v(xchip.xblocks.xcore.lop) v(xchip.xblocks.xcore.lon) v(outp) v(outn)
tran 1p 14.2u 0 8p
let lo = v(xchip.xblocks.xcore.lop) - v(xchip.xblocks.xcore.lon)
let vout = v(outp) - v(outn)
wrdata wave.txt lo vout

echo "f_tone_hz = $f2_code" >> record.txt
echo "power_dbm = -55" >> record.txt
echo "start_s = 1.2e-6" >> record.txt
echo "bit_s = 1e-6" >> record.txt
echo "max_step_s = 8e-12" >> record.txt
.endc
.end
