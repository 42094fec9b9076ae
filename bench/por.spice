ikaria por: force pad ramped 1.3 V to 0.8 V and back at 1 V/ms, mux reading VREG
* current tolerance 100 pA: with the bridge idle, the 80 um Darlington devices
* sit at zero bias, and their currents there do not settle to the 1 pA default,
* which stops the run with a timestep too small on xa at slow_cold
.option abstol=100p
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
tran 100n 1100u 0 100n
wrdata por.dat v(atest) v(rst_n) v(vreg) i(vpad)
.endc
.end
