Model ring run: Adler phase of the divider at three offsets
* ============================================================================
* ring.spice   injection strength of the ring divider at a known drive
* ============================================================================

.param code   = 64
.param amp    = 10m
.param ramp   = 10n
.param fc     = 2.44g
.param sweep  = 0
.param rate   = 200e12
.param t_up   = 250n
.param t_back = 600n
.param t_down = 750n
.csparam amp  = {amp}
.csparam t_up   = {t_up}
.csparam t_back = {t_back}
.csparam t_down = {t_down}
.csparam rate   = {rate}

* ----------------------------------------------------------------------------
* Supplies, reference and code pins
* ----------------------------------------------------------------------------

vring  vdd_ring  0 pwl 0 0 {ramp} {vdd}
vbal   vdd_bal   0 pwl 0 0 {ramp} {vdd}
vdac   vdd_dac   0 pwl 0 0 {ramp} {vdd}
vref   vdd_ref   0 pwl 0 0 {ramp} {vdd}
iref   vdd_ref   iref pwl 0 0 {ramp} 20u

vc6 code6 0 pwl 0 0 {ramp} {vdd*(floor(code/64)  - 2*floor(code/128))}
vc5 code5 0 pwl 0 0 {ramp} {vdd*(floor(code/32)  - 2*floor(code/64))}
vc4 code4 0 pwl 0 0 {ramp} {vdd*(floor(code/16)  - 2*floor(code/32))}
vc3 code3 0 pwl 0 0 {ramp} {vdd*(floor(code/8)   - 2*floor(code/16))}
vc2 code2 0 pwl 0 0 {ramp} {vdd*(floor(code/4)   - 2*floor(code/8))}
vc1 code1 0 pwl 0 0 {ramp} {vdd*(floor(code/2)   - 2*floor(code/4))}
vc0 code0 0 pwl 0 0 {ramp} {vdd*(floor(code/1)   - 2*floor(code/2))}

* ----------------------------------------------------------------------------
* Divider, its balun and the DAC
* ----------------------------------------------------------------------------

xdac  iref code6 code5 code4 code3 code2 code1 code0 itune iinj ib_lna ib_bal ib_mix
+     vdd_dac 0 bias_dac
xring inj itune iinj ring vdd_ring 0 ring_div
xbal  ring lop lon vdd_bal 0 div_balun

* The tones drive the injection pin stiffly, so the gate drive is known exactly.
* vtone steps between fixed frequencies; bsweep ramps up from fc at t_up, jumps
* back to fc at t_back and ramps down from t_down, rate Hz per second each way.
vtone  inj   sweep dc 0 sin(0 0 2.44g)
bsweep sweep 0 v = {amp*sweep}*sin(2*pi*({fc}*time
+ + ((time > {t_up}) && (time < {t_back}) ? {rate/2}*(time - {t_up})*(time - {t_up}) : 0)
+ - ((time > {t_down}) ? {rate/2}*(time - {t_down})*(time - {t_down}) : 0)))

* Mixer doubler gates, 40 fF each (estimate), and the other blocks' bias diodes
clop  lop 0 40f
clon  lon 0 40f
xlna  ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbld  ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmix  ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ----------------------------------------------------------------------------
* Locked phase at three offsets, then both lock edges
* ----------------------------------------------------------------------------

* Each tone segment settles for 60 ns, several times the tracking time constant
* at the smallest lock range, and is read over the next 50 ns. The sweeps then
* start from the centre after the ring has locked there from the supply ramp,
* and the down sweep waits 150 ns at the centre after the up sweep, so the ring
* has pulled back in by the 60 ns before it that must hold its phase.
* The step is 8 ps, because halving it moves either range by under 0.3%.
.control
set wr_singlescale
set wr_vecnames

let offset = 8e6
* The sweep's times go to the record as the source's own parameters, and the
* down sweep runs 350 ns like the up sweep
set t_up   = $&t_up
set t_back = $&t_back
set t_down = $&t_down
set rate   = $&rate
let t_stop = t_down + 350e-9
set t_stop = $&t_stop
save v(ring) v(vdd_ring)

stop when time > 170n
tran 1p 500n 0 8p
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
set half = $&half
meas tran tfree1 when v(ring)=$&half rise=1 td=120n
meas tran tfree2 when v(ring)=$&half rise=41 td=120n
let f2_free = 2 * 40 / (tfree2 - tfree1)
echo "f2_free_hz = $&f2_free" > record.txt
echo "half_v = $half" >> record.txt

let f_centre = f2_free
alter @vtone[sin] = [ 0 $&amp $&f_centre ]
delete all
stop when time > 280n
resume
let f_high = f2_free + offset
alter @vtone[sin] = [ 0 $&amp $&f_high ]
delete all
stop when time > 390n
resume
let f_low = f2_free - offset
alter @vtone[sin] = [ 0 $&amp $&f_low ]
delete all
resume

let ring = v(ring) - half
wrdata wave.txt ring
echo "tone_v = $&amp" >> record.txt
echo "centre_hz = $&f_centre" >> record.txt
echo "centre_start_s = 230e-9" >> record.txt
echo "centre_stop_s = 280e-9" >> record.txt
echo "high_hz = $&f_high" >> record.txt
echo "high_start_s = 340e-9" >> record.txt
echo "high_stop_s = 390e-9" >> record.txt
echo "low_hz = $&f_low" >> record.txt
echo "low_start_s = 450e-9" >> record.txt
echo "low_stop_s = 500e-9" >> record.txt

alterparam fc = $&f_centre
alterparam sweep = 1
reset
save v(ring)
tran 1p $t_stop 0 8p
let ring = v(ring) - $half
wrdata sweep.txt ring
echo "rate_hz_per_s = $rate" >> record.txt
echo "up_start_s = $t_up" >> record.txt
echo "up_stop_s = $t_back" >> record.txt
echo "down_start_s = $t_down" >> record.txt
.endc
.end
