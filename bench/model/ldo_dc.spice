* model block run: VREG and the rail current of LDO, reset and bias against
* rail and load
* The limiter's bias input is stood in by its diode, on its own supply so that
* its current is counted with the limiter.
vrail rail 0 dc 1.2
vmldo rail vrect_ldo dc 0
vmpor rail vrect_por dc 0
vmbias rail vrect_bias dc 0
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k
ren rail en 1k

xbias vrect_bias ib_lim ib_ldo ib_por 0 bias
vlim lim_rail 0 dc 1.2
xmplim ib_lim ib_lim lim_rail lim_rail sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldo vrect_ldo vref ib_ldo en vreg vreg 0 ldo
xpor vrect_por vreg vref ib_por rst_n 0 por
iload vreg 0 dc 0

* Each sweep runs down from the top of the rail's range, so that every point
* starts from the regulating state. Swept up, the low end of the range has more
* than one DC state (the reset's hysteresis and the self-biased bias), and a
* point could land on another: VREG 0.46 V at a 0.965 V rail, slow_cold, 10 uA.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter iload dc = 0u
dc vrail 1.34 0.9 -0.005
let rail_current = i(vmldo) + i(vmpor) + i(vmbias)
wrdata ldo_dc_0u.dat v(vreg) rail_current
alter iload dc = 10u
dc vrail 1.34 0.9 -0.005
let rail_current = i(vmldo) + i(vmpor) + i(vmbias)
wrdata ldo_dc_10u.dat v(vreg) rail_current
alter iload dc = 20u
dc vrail 1.34 0.9 -0.005
let rail_current = i(vmldo) + i(vmpor) + i(vmbias)
wrdata ldo_dc_20u.dat v(vreg) rail_current
alter iload dc = 30u
dc vrail 1.34 0.9 -0.005
let rail_current = i(vmldo) + i(vmpor) + i(vmbias)
wrdata ldo_dc_30u.dat v(vreg) rail_current
.endc
