# ============================================================================
# xschemrc   kit setup, leaf cells netlisted as subcircuits
# ============================================================================

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set top_is_subckt 1
