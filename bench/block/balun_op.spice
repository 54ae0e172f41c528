Lirlock RF balun operating point
* ============================================================================
* balun_op.spice   balun bias and DC levels
* ============================================================================

vdd     vdd     0       {vdd}
vsupply supply  0       {vdd}
vdrive  drive   0       dc 1.5

ibal    vdd     ib      dc 20u
xbal    drive   outp    outn    ib      supply  0       balun

* loads of the next stages
cwp     outp    0       40f
cwn     outn    0       40f

.control
op
let balun_current_ma = -1000 * i(vsupply)
let outp_dc_v        = v(outp)
let outn_dc_v        = v(outn)
let gate_dc_v        = v(xbal.gate)
print balun_current_ma outp_dc_v outn_dc_v gate_dc_v
.endc

.end
