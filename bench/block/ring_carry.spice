ring_carry: twice the free-running frequency on both sides of the DAC's major carries
* ============================================================================
* ring_carry.spice   DAC steps at the major carries, one mismatch sample
* ============================================================================

.param ramp = 10n

* ---------------------------------------------------------------- supplies
vring  vdd_ring  0 pwl 0 0 {ramp} {vdd}
vbal   vdd_bal   0 pwl 0 0 {ramp} {vdd}
vdac   vdd_dac   0 pwl 0 0 {ramp} {vdd}
vref   vdd_ref   0 pwl 0 0 {ramp} {vdd}
iref   vdd_ref   iref pwl 0 0 {ramp} 20u

* ---------------------------------------------------------------- code pins
* Codes 15, 16, 31, 32, 63, 64, 95 and 96 in turn, the first for 150 ns and
* each later one for 60 ns
vc6 code6 0 pwl 0 0 10n 0
+ 390n 0 390.2n {vdd}
vc5 code5 0 pwl 0 0 10n 0
+ 270n 0 270.2n {vdd} 390n {vdd} 390.2n 0
+ 510n 0 510.2n {vdd}
vc4 code4 0 pwl 0 0 10n 0
+ 150n 0 150.2n {vdd} 270n {vdd} 270.2n 0
+ 330n 0 330.2n {vdd} 390n {vdd} 390.2n 0
+ 450n 0 450.2n {vdd} 510n {vdd} 510.2n 0
vc3 code3 0 pwl 0 0 10n {vdd}
+ 150n {vdd} 150.2n 0 210n 0 210.2n {vdd}
+ 270n {vdd} 270.2n 0 330n 0 330.2n {vdd}
+ 390n {vdd} 390.2n 0 450n 0 450.2n {vdd}
+ 510n {vdd} 510.2n 0
vc2 code2 0 pwl 0 0 10n {vdd}
+ 150n {vdd} 150.2n 0 210n 0 210.2n {vdd}
+ 270n {vdd} 270.2n 0 330n 0 330.2n {vdd}
+ 390n {vdd} 390.2n 0 450n 0 450.2n {vdd}
+ 510n {vdd} 510.2n 0
vc1 code1 0 pwl 0 0 10n {vdd}
+ 150n {vdd} 150.2n 0 210n 0 210.2n {vdd}
+ 270n {vdd} 270.2n 0 330n 0 330.2n {vdd}
+ 390n {vdd} 390.2n 0 450n 0 450.2n {vdd}
+ 510n {vdd} 510.2n 0
vc0 code0 0 pwl 0 0 10n {vdd}
+ 150n {vdd} 150.2n 0 210n 0 210.2n {vdd}
+ 270n {vdd} 270.2n 0 330n 0 330.2n {vdd}
+ 390n {vdd} 390.2n 0 450n 0 450.2n {vdd}
+ 510n {vdd} 510.2n 0

* ---------------------------------------------------------------- blocks
xdac  iref code6 code5 code4 code3 code2 code1 code0 itune iinj ib_lna ib_bal ib_mix
+     vdd_dac 0 bias_dac
xring inj itune iinj ring vdd_ring 0 ring_div
xbal  ring lop lon vdd_bal 0 div_balun

* ---------------------------------------------------------------- loads
* LNA output impedance, no tone
rsrc  inj 0 500

* Mixer doubler gates through shm's coupling network, 40 fF each (estimate)
clop  lop 0 40f
clon  lon 0 40f

* Diodes of the other blocks' bias inputs
xlna  ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xbld  ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xmix  ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
save v(ring) v(vdd_ring)

* ---------------------------------------------------------------- codes
* One transient steps the code. Each window opens 40 ns into its code, once
* the sum and the ring's mirrors have settled.
tran 4p 570n
let half = 0.5 * v(vdd_ring)[length(v(vdd_ring)) - 1]
meas tran ta_15 when v(ring)=$&half rise=1 td=130n
meas tran tb_15 when v(ring)=$&half rise=13 td=130n
let f2_code15_mhz = 2 * 12 / (tb_15 - ta_15) / 1e6
meas tran ta_16 when v(ring)=$&half rise=1 td=190n
meas tran tb_16 when v(ring)=$&half rise=13 td=190n
let f2_code16_mhz = 2 * 12 / (tb_16 - ta_16) / 1e6
meas tran ta_31 when v(ring)=$&half rise=1 td=250n
meas tran tb_31 when v(ring)=$&half rise=13 td=250n
let f2_code31_mhz = 2 * 12 / (tb_31 - ta_31) / 1e6
meas tran ta_32 when v(ring)=$&half rise=1 td=310n
meas tran tb_32 when v(ring)=$&half rise=13 td=310n
let f2_code32_mhz = 2 * 12 / (tb_32 - ta_32) / 1e6
meas tran ta_63 when v(ring)=$&half rise=1 td=370n
meas tran tb_63 when v(ring)=$&half rise=13 td=370n
let f2_code63_mhz = 2 * 12 / (tb_63 - ta_63) / 1e6
meas tran ta_64 when v(ring)=$&half rise=1 td=430n
meas tran tb_64 when v(ring)=$&half rise=13 td=430n
let f2_code64_mhz = 2 * 12 / (tb_64 - ta_64) / 1e6
meas tran ta_95 when v(ring)=$&half rise=1 td=490n
meas tran tb_95 when v(ring)=$&half rise=13 td=490n
let f2_code95_mhz = 2 * 12 / (tb_95 - ta_95) / 1e6
meas tran ta_96 when v(ring)=$&half rise=1 td=550n
meas tran tb_96 when v(ring)=$&half rise=13 td=550n
let f2_code96_mhz = 2 * 12 / (tb_96 - ta_96) / 1e6

* ---------------------------------------------------------------- figures
* The mean LSB is taken from code 15 to code 96
let lsb_mhz = (f2_code96_mhz - f2_code15_mhz) / 81
let step_16_lsb = (f2_code16_mhz - f2_code15_mhz) / lsb_mhz
let step_32_lsb = (f2_code32_mhz - f2_code31_mhz) / lsb_mhz
let step_64_lsb = (f2_code64_mhz - f2_code63_mhz) / lsb_mhz
let step_96_lsb = (f2_code96_mhz - f2_code95_mhz) / lsb_mhz

* compose would read a negative step as a subtraction, so the extremes are kept
* by comparison
let carry_max_lsb = step_16_lsb
let carry_min_lsb = step_16_lsb
foreach step step_32_lsb step_64_lsb step_96_lsb
  if $step > carry_max_lsb
    let carry_max_lsb = $step
  end
  if $step < carry_min_lsb
    let carry_min_lsb = $step
  end
end
print f2_code15_mhz f2_code16_mhz f2_code31_mhz f2_code32_mhz
print f2_code63_mhz f2_code64_mhz f2_code95_mhz f2_code96_mhz
print lsb_mhz step_16_lsb step_32_lsb step_64_lsb step_96_lsb carry_max_lsb carry_min_lsb
.endc
.end
