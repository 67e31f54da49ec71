# ----------------------------------------------------------------------------
# xschemrc  The kit's settings plus the project's symbols
# ----------------------------------------------------------------------------

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlists for LVS: top level as a subcircuit, parts left to their own cells
set top_is_subckt 1
