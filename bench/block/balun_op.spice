Lirlock RF balun operating point and gain into the mixer
* ============================================================================
* balun_op.spice   balun bias, DC levels, gain and balance
* ============================================================================

vdd     vdd     0       {vdd}
vsupply supply  0       {vdd}
ibal    vdd     ib      dc 20u
imix    vdd     ib_mix  dc 10u

* LNA output: 500 ohm source, with the injection gate's 100 fF on the net
vdrive  drive   0       dc 0 ac 1
rdrive  drive   rf      500
cinj    rf      0       100f

xbal    rf      outp    outn    ib      supply  0       balun

* The mixer is the balun's load, with its LO pins held at the LO balun's levels
vlop    lop     0       0.3
vlon    lon     0       1.5
xmix    outp    outn    lop     lon     bbp     bbn     ib_mix  vdd     0       shm
cbbp    bbp     0       2p
cbbn    bbn     0       2p

.control
op
let balun_current_ma = -1000 * i(vsupply)
let outp_dc_v        = v(outp)
let outn_dc_v        = v(outn)
let gate_dc_v        = v(xbal.gate)
print balun_current_ma outp_dc_v outn_dc_v gate_dc_v

ac lin 1 2.44e9 2.44e9
let balun_gain_db         = db((v(outp) - v(outn)) / v(rf))
let balun_imbalance_db    = db(v(outp) / v(outn))
let balun_phase_error_deg = 180 / pi * ph(-v(outp) / v(outn))
let rf_mv_per_mv          = abs(v(rf) / v(drive))
print balun_gain_db balun_imbalance_db balun_phase_error_deg rf_mv_per_mv
.endc

.end
