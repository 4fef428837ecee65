# FC_RUN without a port buffer
# The stock flow buffers every output, and it picks clkdlybuf4s15_1, which takes about 47 fJ a
# cycle (typical Liberty), more than a kit flop. On FC_RUN it would toggle at 200 MHz through
# every high half, so the clock gate drives the pin itself.
set_dont_touch [get_nets FC_RUN]
