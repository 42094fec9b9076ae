* testmode: test-pin decode in sg13g2 standard cells on the vrect rail
* Hand netlist of the decode table; the netlist synthesised from rtl/testmode.sv will replace it.
.subckt testmode tm2 tm1 tm0 ldo_en lim_test sel_vreg sel_rfa sel_rfb vrect vss

* pin complements
xinv2 tm2_n tm2 vrect vss sg13g2_inv_1
xinv1 tm1_n tm1 vrect vss sg13g2_inv_1
xinv0 tm0_n tm0 vrect vss sg13g2_inv_1

* code 001, ldo_off
xcode1 ldo_off tm2 tm1 tm0_n vrect vss sg13g2_nor3_1
xen ldo_en ldo_off vrect vss sg13g2_inv_1

* code 010, force
xcode2 sel_vreg tm2 tm1_n tm0 vrect vss sg13g2_nor3_1

* codes 100 and 101, leg tests
xcode4 sel_rfa tm2_n tm1 tm0 vrect vss sg13g2_nor3_1
xcode5 sel_rfb tm2_n tm1 tm0_n vrect vss sg13g2_nor3_1

* limiter onset raised in force and leg codes
xany any_n sel_vreg sel_rfa sel_rfb vrect vss sg13g2_nor3_1
xtest lim_test any_n vrect vss sg13g2_inv_1

* estimated wire load
xcw_ldo_en ldo_en vss cparasitic c=5f
xcw_lim_test lim_test vss cparasitic c=5f
xcw_sel_vreg sel_vreg vss cparasitic c=5f
xcw_sel_rfa sel_rfa vss cparasitic c=5f
xcw_sel_rfb sel_rfb vss cparasitic c=5f
.ends testmode
