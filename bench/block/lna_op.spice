Lirlock LNA operating point and output impedance
* ============================================================================
* lna_op.spice   LNA bias, DC levels and output impedance
* ============================================================================

.include netlist/coil.spice

vdd     vdd     0       {vdd}
vsupply supply  0       {vdd}
rsource port    0       50
xlg     port    in      coil l=12n
xls     src     0       coil l=0.8n

ilna    vdd     ib      dc 20u
xlna    in      src     rf      ib      supply  0       lna
iprobe  0       rf      dc 0 ac 1

.control
op
let lna_current_ma = -1000 * i(vsupply)
let rf_dc_v        = v(rf)
let gate_dc_v      = v(xlna.gate)
let cascode_dc_v   = v(xlna.cascode)
let ib_dc_v        = v(ib)
print lna_current_ma rf_dc_v gate_dc_v cascode_dc_v ib_dc_v

ac lin 1 2.44e9 2.44e9
let zout_ohm  = mag(v(rf))
let zout_deg  = 180 / pi * ph(v(rf))
print zout_ohm zout_deg
.endc

.end
