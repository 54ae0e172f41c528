* ============================================================================
* coil.spice   off-chip coil, lumped with Q 15 at 2.44 GHz
* ============================================================================

.subckt coil a b l=12n
.param q_coil = 15
.param f_q    = 2.44e9
l1 a mid {l}
r1 mid b {2*3.14159265358979*f_q*l/q_coil}
.ends coil
