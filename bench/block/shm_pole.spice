shm filter pole at 0 and 2 pF pin load
* ============================================================================
* shm_pole.spice   low-pass pole of the mixer output
* ============================================================================

.param cload = 0

vmix  vdd_mix 0 {vdd}
imix  vdd_mix ib_mix 10u

* LO pins at the LO balun's levels, RF pins at the RF balun's
vlop  lop 0 0.3
vlon  lon 0 1.5
vrfp  rfp 0 0.47
vrfn  rfn 0 1.38

xdut  rfp rfn lop lon outp outn ib_mix vdd_mix 0 shm
cldp  outp 0 {cload}
cldn  outn 0 {cload}

* Differential test current into the outputs
itest outn outp dc 0 ac 1u

.control
foreach load 0 2p
  alterparam cload = $load
  reset
  ac dec 40 100e3 100e6
  let gain  = abs(v(outp) - v(outn))
  let level = gain[0] / sqrt(2)
  meas ac pole when gain=$&level fall=1
  let pole_mhz = pole / 1e6
  if $load = 0
    echo "pole_0pf_mhz = $&pole_mhz"
  else
    echo "pole_2pf_mhz = $&pole_mhz"
  end
  destroy all
end
.endc

.end
