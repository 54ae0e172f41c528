shm conversion against RF phase
* ============================================================================
* shm_conv.spice   phase-detector amplitude, phase and offset
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The LO fundamental is cos(2 pi flo t) (lop high centred on t = 0) and the RF
* is arf cos(4 pi flo t + phase), so phase_deg is the RF phase of peak output.
.param flo   = 1.22e9
.param per   = {1/flo}
.param edge  = 100p
.param alo   = 0.3
.param arf   = 4m
.param rsrc  = 300
.param phase = 0

vdd   vdd  0    pwl(0 0 5n {vdd})
iib   vdd  ib   pwl(0 0 5n 10u)

vlop  lops 0    pulse({-alo} {alo} {0.75*per - edge/2} {edge} {edge} {per/2 - edge} {per})
vlon  lons 0    pulse({-alo} {alo} {0.25*per - edge/2} {edge} {edge} {per/2 - edge} {per})
rlop  lops lop  {rsrc}
rlon  lons lon  {rsrc}

vrfp  rfps 0    sin(0 {arf} {2*flo} 0 0 {phase + 90})
vrfn  rfns 0    sin(0 {arf} {2*flo} 0 0 {phase + 270})
rrfp  rfps rfp  {rsrc}
rrfn  rfns rfn  {rsrc}

* ----------------------------------------------------------------------------
* Mixer and baseband load
* ----------------------------------------------------------------------------

xdut  rfp rfn lop lon outp outn ib vdd 0 shm
cldp  outp 0    2p
cldn  outn 0    2p

* ----------------------------------------------------------------------------
* Phase sweep and cosine fit
* ----------------------------------------------------------------------------

* The window opens 855 ns after the supply ramp, over 8 time constants of
* the filter at ss_hot, and spans 122 LO periods.
.control
save v(outp) v(outn)
let means = vector(8)
let level = 0
let index = 0

foreach angle 0 45 90 135 180 225 270 315
  alterparam phase = $angle
  reset
  tran 4p 960n 0 4p
  let diff   = v(outp) - v(outn)
  let common = (v(outp) + v(outn)) / 2
  meas tran mean_out    avg diff   from=860n to=960n
  meas tran mean_common avg common from=860n to=960n
  let const.means[const.index] = mean_out
  let const.level = mean_common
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
.endc

.end
