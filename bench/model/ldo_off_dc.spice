* model block run: rail current of LDO, reset and bias with the LDO disabled,
* as in the efficiency bench (tm = 001)
* The sweep spans the rails of the efficiency setup, from the lowest level's
* rail up to the clamp.
vrail rail 0 dc 1.2
vmldo rail vrect_ldo dc 0
vmpor rail vrect_por dc 0
vmbias rail vrect_bias dc 0
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k
ren en 0 1k

xbias vrect_bias ib_lim ib_ldo ib_por 0 bias
vlim lim_rail 0 dc 1.2
xmplim ib_lim ib_lim lim_rail lim_rail sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldo vrect_ldo vref ib_ldo en vreg vreg 0 ldo
xpor vrect_por vreg vref ib_por rst_n 0 por

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrail 0.4 1.34 0.005
let rail_current = i(vmldo) + i(vmpor) + i(vmbias)
wrdata ldo_off_dc.dat rail_current
.endc
