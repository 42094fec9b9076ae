* model block run: capacitance of the ports at 915 MHz, and of the store and
* the LDO output at 1 MHz
* Three circuits with their own nodes. The port pair takes a differential
* drive of 1 V at the ports' mean level, with the mux's off switches on it as
* in the IP. The store is a second bridge with its rail driven alone. The LDO
* is disabled, so its pass device is off and vreg shows the output capacitor.
.param port_v = {rail_v / 2}

* port pair
vrail vrect 0 dc {rail_v}
vpa rfa 0 dc {port_v} ac 0.5
vpb rfb 0 dc {port_v} ac 0.5 180
xports rfa rfb vrect 0 bridge
vvreg vreg 0 dc 1.0
xmux vreg rfa rfb 0 0 0 vrect atest 0 amux
xtester atest tester_input

* store
vstore vrect_s 0 dc {rail_v} ac 1
vpas rfa_s 0 dc {port_v}
vpbs rfb_s 0 dc {port_v}
xstore rfa_s rfb_s vrect_s 0 bridge

* LDO output
vrail_l vrect_l 0 dc {rail_v}
vout vreg_l 0 dc 1.0 ac 1
ibias_l 0 ib_l dc 100n
xldo vrect_l vref ib_l 0 vreg_l vreg_l 0 ldo
vrefs vref 0 dc {vref}

.include bench/fixture/tester.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 2 1meg 915meg
let port_current = -i(vpa)
let store_current = -i(vstore)
let vreg_current = -i(vout)
wrdata blocks_ac.dat port_current store_current vreg_current
.endc
