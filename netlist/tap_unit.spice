* tap_unit  Substrate tie strip segment
.subckt tap_unit VSS
.ends
