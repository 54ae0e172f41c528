Lirlock LNA operating point, start-up and output impedance
* ============================================================================
* lna_op.spice   LNA bias, start-up and output impedance
* ============================================================================

.include netlist/coil.spice

.param ramp = 10n

* ----------------------------------------------------------------------------
* Supplies and reference, ramped together from zero
* ----------------------------------------------------------------------------

vdd     vdd     0       dc {vdd} pwl 0 0 {ramp} {vdd}
vsupply supply  0       dc {vdd} pwl 0 0 {ramp} {vdd}
iref    vdd     iref    dc 20u   pwl 0 0 {ramp} 20u

* Mid code, static
vc6     code6   0       dc {vdd} pwl 0 0 {ramp} {vdd}
vc5     code5   0       0
vc4     code4   0       0
vc3     code3   0       0
vc2     code2   0       0
vc1     code1   0       0
vc0     code0   0       0

* ----------------------------------------------------------------------------
* LNA with its coils, fed from the bias DAC
* ----------------------------------------------------------------------------

rsource port    0       50
xlg     port    in      coil l=12n
xls     src     0       coil l=0.8n

xbias   iref code6 code5 code4 code3 code2 code1 code0 itune iinj ib_lna ib_bal ib_mix
+       vdd 0 bias_dac
xlna    in      src     rf      ib_lna  supply  0       lna
iprobe  0       rf      dc 0 ac 1

* Bias inputs of the other blocks
xdtune  itune itune 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdinj   iinj  iinj  0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdbal   ib_bal ib_bal 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xdmix   ib_mix ib_mix 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
save i(vsupply) v(rf) v(in) v(xlna.gate) v(xlna.cascode) v(ib_lna)

* start-up from the ramp, settled value from the last 100 ns
tran 0.1n 600n
let lna_i     = -i(vsupply)
meas tran i_final avg lna_i from=500n to=600n
let deviation = abs(lna_i / i_final - 1)
meas tran t_settle when deviation=0.01 cross=last
let lna_current_ma = 1000 * i_final
let settle_ns      = 1e9 * t_settle
let rf_dc_v        = v(rf)[length(v(rf)) - 1]
let gate_dc_v      = v(xlna.gate)[length(v(rf)) - 1]
let cascode_dc_v   = v(xlna.cascode)[length(v(rf)) - 1]
let ib_dc_v        = v(ib_lna)[length(v(rf)) - 1]
print lna_current_ma settle_ns rf_dc_v gate_dc_v cascode_dc_v ib_dc_v

* output impedance at rf, LNA alone
ac lin 1 2.44e9 2.44e9
let zout_ohm  = mag(v(rf))
let zout_deg  = 180 / pi * ph(v(rf))
print zout_ohm zout_deg
.endc

.end
