* hand-made cap parameters for the decap hand check tests
.param sw_cap_mim_ca = {2e-15+corner_factor*-2.2e-16}
.param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.5e-08}
