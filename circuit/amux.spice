* amux: analog test mux onto atest
.subckt amux vreg rfa rfb sel_vreg sel_rfa sel_rfb vrect atest vss

* local select complements
xmpi0 sel_vreg_n sel_vreg vrect vrect sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmni0 sel_vreg_n sel_vreg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmpi1 sel_rfa_n sel_rfa vrect vrect sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmni1 sel_rfa_n sel_rfa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u
xmpi2 sel_rfb_n sel_rfb vrect vrect sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmni2 sel_rfb_n sel_rfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u

* regulated node
* 1 um NMOS and 2 um PMOS give a few kohm, so 12 nA into the tester costs
* well under a millivolt.
xmnv vreg sel_vreg atest vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpv vreg sel_vreg_n atest vrect sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RF ports
* Kept small: an off PMOS still conducts from its port to atest at each port
* peak above vrect, like a 1/40 copy of the upper leg, and that charge is lost
* to vss. The RF-side diffusions load each port with about 1 fF.
xmna rfa sel_rfa atest vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpa rfa sel_rfa_n atest vrect sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnb rfb sel_rfb atest vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb rfb sel_rfb_n atest vrect sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* atest held at vss while no channel is selected
* Floating, atest was pumped by the off RF gates to the port peaks at +10 dBm
* and then fed VREG through the off PMOS of the VREG gate. Held at vss, every
* gate on the VREG side stays off.
xmpd1 atest sel_vreg_n pd1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd2 pd1 sel_rfa_n pd2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpd3 pd2 sel_rfb_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire load
xcw_atest atest vss cparasitic c=20f
.ends amux
