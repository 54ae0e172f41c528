shm conversion against RF phase
* ============================================================================
* shm_conv.spice   phase-detector amplitude and phase through both baluns
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The ring-like drive is high centred on t = 0 and the RF is
* arf cos(4 pi flo t + phase), so phase_deg is the RF phase of peak output.
* The drive copies a ring node at code 64: 5 to 85% of vdd, 350 ps edges.
.param flo   = 1.22e9
.param per   = {1/flo}
.param ramp  = 10n
.param edge  = 350p
.param arf   = 5.6m
.param phase = 0
.param cload = 2p

vbal  vdd_bal 0 pwl(0 0 {ramp} {vdd})
vmix  vdd_mix 0 pwl(0 0 {ramp} {vdd})
vlo   vdd_lo  0 pwl(0 0 {ramp} {vdd})
ibal  vdd_bal ib_bal pwl(0 0 {ramp} 20u)
imix  vdd_mix ib_mix pwl(0 0 {ramp} 10u)

vring rings 0 pulse({0.05*vdd} {0.85*vdd} {0.75*per - edge/2} {edge} {edge} {per/2 - edge} {per})
rring rings ring 2k

* LNA output: 500 ohm source, 10 mV is -50 dBm at the port, so 5.6 mV is -55 dBm
vrf   rfs 0 sin(0 {arf} {2*flo} 0 0 {phase + 90})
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
* Phase sweep and cosine fit
* ----------------------------------------------------------------------------

* The window opens 850 ns after the supply ramp, over 8 time constants of
* the slowest filter, and spans 122 LO periods.
.control
save v(outp) v(outn) i(vmix) i(vbal)
let means = vector(8)
let level = 0
let index = 0
let imix_ua = 0
let ibal_ua = 0

foreach angle 0 45 90 135 180 225 270 315
  alterparam phase = $angle
  reset
  tran 4p 960n 0 4p
  let diff   = v(outp) - v(outn)
  let common = (v(outp) + v(outn)) / 2
  meas tran mean_out    avg diff     from=860n to=960n
  meas tran mean_common avg common   from=860n to=960n
  meas tran mean_mix    avg i(vmix)  from=860n to=960n
  meas tran mean_bal    avg i(vbal)  from=860n to=960n
  let const.means[const.index] = mean_out
  let const.level = mean_common
  let const.imix_ua = -1e6 * mean_mix
  let const.ibal_ua = -1e6 * mean_bal
  let const.index = const.index + 1
  destroy
end

setplot const
let angles = vector(8) * pi / 4
let c = 2 * mean(means * cos(angles))
let s = 2 * mean(means * sin(angles))
let a_mv = 1e3 * sqrt(c^2 + s^2)
let phase_deg = 180 / pi * ph(c + j(s))
if phase_deg < 0
  let phase_deg = phase_deg + 360
end
let offset_mv = 1e3 * mean(means)
let fit = mean(means) + c * cos(angles) + s * sin(angles)
let fit_error_mv = 1e3 * vecmax(abs(means - fit))

echo "a_mv = $&a_mv"
echo "phase_deg = $&phase_deg"
echo "offset_mv = $&offset_mv"
echo "fit_error_mv = $&fit_error_mv"
echo "out_dc_v = $&level"
echo "shm_current_ua = $&imix_ua"
echo "balun_current_ua = $&ibal_ua"
.endc

.end
