Model mixer run: phase-detector amplitude and phase through both baluns
* ============================================================================
* mixer.spice   phase-detector amplitude against RF phase
* ============================================================================

* The ring-like drive is high centred on t = 0 and the RF is exactly twice
* its frequency. Its levels and edges copy the ring node of the ring run.
.param flo    = 1.22e9
.param per    = {1/flo}
.param ramp   = 10n
.param low    = {0.05*vdd}
.param high   = {0.85*vdd}
.param rise   = 300p
.param fall   = 300p
.param duty   = 0.5
.param arf    = 5.6m
.param settle = 200n
.param first  = 800n
.param cload  = 2p
.csparam flo = {flo}
.csparam arf = {arf}
.csparam settle = {settle}
.csparam first = {first}

vbal  vdd_bal 0 pwl(0 0 {ramp} {vdd})
vmix  vdd_mix 0 pwl(0 0 {ramp} {vdd})
vlo   vdd_lo  0 pwl(0 0 {ramp} {vdd})
ibal  vdd_bal ib_bal pwl(0 0 {ramp} 20u)
imix  vdd_mix ib_mix pwl(0 0 {ramp} 10u)

vring rings 0 pulse({low} {high} {per - rise/2 - duty*per/2} {rise} {fall} {duty*per - (rise + fall)/2} {per})
rring rings ring 2k

* LNA output: 500 ohm source into the RF balun's input
vrf   rfs 0 sin(0 {arf} {2*flo} 0 0 90)
rrf   rfs rf 500
cinj  rf  0 100f

* ----------------------------------------------------------------------------
* RF balun, LO balun, mixer and baseband load
* ----------------------------------------------------------------------------

xbal  rf rfp rfn ib_bal vdd_bal 0 balun
xlo   ring lop lon vdd_lo 0 div_balun
xdut  rfp rfn lop lon outp outn ib_mix vdd_mix 0 shm
cldp  outp 0 {cload}
cldn  outn 0 {cload}

* ----------------------------------------------------------------------------
* RF phase stepped inside one transient
* ----------------------------------------------------------------------------

* Each window's final value is extrapolated from three parts of it, so the
* first window ends at first, after the bias has settled, and each later phase
* waits settle, two of this corner's filter time constants. The step is 8 ps,
* twice the chain's, because halving it moves A by 2%.
.control
set wr_singlescale
set wr_vecnames
let frf = 2 * flo
let window = 100n
let stop_1 = first
let stop_2 = stop_1 + settle + window
let stop_3 = stop_2 + settle + window
save v(outp) v(outn) v(lop) v(lon) v(rf)

stop when time > $&stop_1
tran 1p $&stop_3 0 8p
let phase = 90 + 120
alter @vrf[sin] = [ 0 $&arf $&frf 0 0 $&phase ]
delete all
stop when time > $&stop_2
resume
let phase = 90 + 240
alter @vrf[sin] = [ 0 $&arf $&frf 0 0 $&phase ]
delete all
resume

let lo = v(lop) - v(lon)
let vout = v(outp) - v(outn)
let rf = v(rf)
wrdata wave.txt lo rf vout
echo "frf_hz = $&frf" > record.txt
echo "window_s = $&window" >> record.txt
echo "stop_0_s = $&stop_1" >> record.txt
echo "stop_120_s = $&stop_2" >> record.txt
echo "stop_240_s = $&stop_3" >> record.txt
.endc
.end
