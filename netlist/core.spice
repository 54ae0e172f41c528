* ============================================================================
* core.spice   drawn core: ring divider, its balun and the mixer
* ============================================================================

* Separate supply pins per cell so the power bench can split the current
.subckt core rfp rfn inj itune iinj ib_mix outp outn vdd_ring vdd_lo vdd_mix vss
xring    inj itune iinj ring vdd_ring vss                 ring_div
xlobalun ring lop lon vdd_lo vss                          div_balun
xmixer   rfp rfn lop lon outp outn ib_mix vdd_mix vss     shm
.ends core
