* ============================================================================
* lirlock.spice   whole front end with off-chip coils
* ============================================================================

* Off-chip coils
.param lg = 12n
.param ls = 0.8n

* Blocks with one supply pin each, for the power bench
.subckt lirlock_blocks rfin iref code6 code5 code4 code3 code2 code1 code0 outp outn
+ vdd_lna vdd_bal vdd_mix vdd_ring vdd_lo vdd_bias vss
xlg    rfin gate                                          coil l={lg}
xls    src vss                                            coil l={ls}
xlna   gate src rf ib_lna vdd_lna vss                     lna
xbalun rf rfp rfn ib_bal vdd_bal vss                      balun
xcore  rfp rfn rf itune iinj ib_mix outp outn vdd_ring vdd_lo vdd_mix vss core
xbias  iref code6 code5 code4 code3 code2 code1 code0 itune iinj ib_lna ib_bal ib_mix vdd_bias vss bias_dac
.ends lirlock_blocks

.subckt lirlock rfin iref code6 code5 code4 code3 code2 code1 code0 outp outn vdd vss
xblocks rfin iref code6 code5 code4 code3 code2 code1 code0 outp outn
+ vdd vdd vdd vdd vdd vdd vss lirlock_blocks
.ends lirlock
