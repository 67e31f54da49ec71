structure pair_a pair typed ptap {-dev hv_nmos
