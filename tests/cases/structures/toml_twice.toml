# Case sign-off configuration for test_structure_list.sh

[library]
cells     = ["hvn_unit", "hvp_unit", "tap_unit", "cmim_unit",
             "pair_a", "mirror_b", "pair_a",
             "cap_c"]
layout    = "build/gds/{cell}.gds"
