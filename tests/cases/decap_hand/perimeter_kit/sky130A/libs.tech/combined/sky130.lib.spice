* hand-made library for the decap hand check tests
.lib tt
.param corner_factor=1
.endl tt
