ring_div_free: free-running ring divider at the DAC's mid-code currents
* ============================================================================
* ring_div_free.spice   ring divider alone, free-running at code 64
* ============================================================================

.param ramp  = 5n
.param itune = 38.3u
.param iinj  = 19.4u

* ---------------------------------------------------------------- supply
vdd    vdd   0 pwl 0 0 {ramp} {vdd}

* ---------------------------------------------------------------- bias
* Fixed currents, the DAC's code-64 outputs at tt before it was re-centred on
* the drawn ring (45.1 and 22.9 uA now). The row's window was set at these values.
iitune vdd itune pwl 0 0 {ramp} {itune}
iiinj  vdd iinj  pwl 0 0 {ramp} {iinj}

* ---------------------------------------------------------------- ring
xdut   inj itune iinj ring vdd 0 ring_div

* LNA output impedance, no tone
rsrc   inj 0 500

* LO balun input (estimate)
cring  ring 0 10f

.control
save v(ring) v(vdd)
tran 4p 45n
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran tfirst when v(ring)=$&half rise=1 td=20n
meas tran tlast when v(ring)=$&half rise=17 td=20n
let f2_mhz = 2 * 16 / (tlast - tfirst) / 1e6
print f2_mhz
.endc

.end
