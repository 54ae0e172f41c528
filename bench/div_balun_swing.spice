div_balun_swing: differential LO swing of the divider balun
* ============================================================================
* div_balun_swing.spice   LO balun swing into the doubler load
* ============================================================================

.param ramp   = 2n
.param period = {1 / 1.22g}
.param edge   = 60p

* ---------------------------------------------------------------- supply
vdd   vdd 0 pwl 0 0 {ramp} {vdd}

* ---------------------------------------------------------------- ring node
* Ring-like square wave, its 3 kohm standing in for the ring stage's output
vring wave 0 pulse(0 {vdd} {ramp + 1n} {edge} {edge} {period/2 - edge} {period})
rring wave in 3k

* ---------------------------------------------------------------- balun
xdut  in outp outn vdd 0 div_balun

* Mixer doubler gates through shm's coupling network, 40 fF each (estimate)
cloadp outp 0 40f
cloadn outn 0 40f

.control
save v(outp) v(outn) v(in)
tran 2p 12n
let lo = v(outp) - v(outn)
meas tran swing_v pp lo from=8n to=12n
let swing_mv = 1000 * swing_v
print swing_mv
.endc

.end
