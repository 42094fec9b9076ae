* ldo: 1.0 V regulator, weak-inversion OTA driving a PMOS pass device
.subckt ldo vrect vref ib en vreg sense vss

* bias, 100 nA in, 400 nA tail
xmnib ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four fingers of the reference
xmntail tail_en ib vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* en low opens the tail
xmnen tail en tail_en vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, weak inversion, long for matching
xmnfb mirror fb tail vss sg13_lv_nmos w=12u l=5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmnref gate vref tail vss sg13_lv_nmos w=12u l=5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* mirror load
* Sized so that its Vsg is close to the pass gate's drive at mid load. The two
* drains then sit near the same voltage, which removes most of the systematic
* offset of a pair whose gm/gds is only about 40.
xmpmir mirror mirror vrect vrect sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpout gate mirror vrect vrect sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* en low pulls the pass gate to the rail
xmpoff gate en vrect vrect sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass device, 30 uA at 100 mV dropout slow_cold
xmpass vreg gate vrect vrect sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Miller capacitor, 20 pF, bottom plate on vreg
* No nulling resistor: the right-half-plane zero gm_pass/Cc lies above 300 kHz,
* ten times the unity-gain frequency even at no load.
xcc1 gate vreg cap_cmim w=81.65u l=81.65u
xcc2 gate vreg cap_cmim w=81.65u l=81.65u

* divider, five 200 kohm segments, tap at 0.6
* Wide rhigh keeps the ratio within 5 mV (3 sigma) at VREG.
xrd1 sense d1 vss rhigh w=1.5u l=214.6u
xrd2 d1 fb vss rhigh w=1.5u l=214.6u
xrd3 fb d3 vss rhigh w=1.5u l=214.6u
xrd4 d3 d4 vss rhigh w=1.5u l=214.6u
xrd5 d4 vss vss rhigh w=1.5u l=214.6u

* output capacitor, 100 pF
xcl1 vreg vss cap_cmim w=129.1u l=129.1u
xcl2 vreg vss cap_cmim w=129.1u l=129.1u
xcl3 vreg vss cap_cmim w=129.1u l=129.1u
xcl4 vreg vss cap_cmim w=129.1u l=129.1u

* estimated wire load
xcw_fb fb vss cparasitic c=5f
xcw_gate gate vss cparasitic c=5f
xcw_tail tail vss cparasitic c=2f
.ends ldo
