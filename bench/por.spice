ikaria por: force pad ramped 1.3 V to 0.8 V and back at 1 V/ms, mux reading VREG
* backward Euler (gear of order 1) and a current tolerance of 100 pA, kept from
* the search for the stops at the reset's edge (doc/failures.md): the pad moves
* at most 0.13 V/us, slow against the 100 ns step, and 100 pA is a thousandth
* of the smallest bias current. A 500 ns step stopped one mismatch sample of 30
* with "timestep too small" (doc/failures.md).
.option maxord=1 abstol=100p
* The run starts with every node at 0 V (uic), an unpowered chip at the start of
* the pad ramp. The operating point of an unpowered chip with vref at 0.6 V rests
* on leakage alone, and at slow_cold gmin and source stepping fail on it.
.include bench/fixture/tester.spice
.include circuit/ikaria.spice

xdut rfa rfb vrect vreg rst_n vref tm2 tm1 tm0 atest 0 ikaria

* power up, settle, then the threshold ramps
vpad pad 0 pwl(0 0 10u 1.3 60u 1.3 560u 0.8 1060u 1.3 1100u 1.3)
rpad pad vrect 5
xdrv2 tm2 pin_driver level=0
xdrv1 tm1 pin_driver level={vdd}
xdrv0 tm0 pin_driver level=0
xtester atest tester_input
xpada rfa idle_channel
xpadb rfb idle_channel
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(atest) v(rst_n) v(vreg) i(vpad)
tran 100n 1100u 0 100n uic
wrdata por.dat v(atest) v(rst_n) v(vreg) i(vpad)
.endc
.end
