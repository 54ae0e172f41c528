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
* The DAC's outputs at code 64 and tt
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
