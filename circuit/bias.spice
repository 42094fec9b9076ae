* bias: weak-inversion beta multiplier with start-up
.subckt bias vrect ib_lim ib_ldo ib_por vss

* core, 100 nA a branch
* I = n Vt ln(8) / R, about 70 mV over 700 kohm of rppd at 27 C
xmn1 n1 n1 vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* eight times MN1 in weak inversion sets the PTAT drop
xmn2 n2 n1 nr vss sg13_lv_nmos w=32u l=4u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35.0u
* rppd rather than rhigh: its +-10% corners and small TC keep the spread of
* the current to about 2:1 over corners
xr1 nr vss vss rppd w=0.5u l=89u b=15
* long PMOS for output resistance at a 0.8 V rail
xmp1 n2 n2 vrect vrect sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 n1 n2 vrect vrect sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* outputs, 100 nA each
xmpldo ib_ldo n2 vrect vrect sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmppor ib_por n2 vrect vrect sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* narrower than MN1 because its drain sits 0.7 V higher, where DIBL adds about 25%
xmnlim ib_lim n1 vss vss sg13_lv_nmos w=3.2u l=4u ng=1 as=1.09p ad=1.09p ps=7.08u pd=7.08u

* start-up
* Ten stacked 10 um PMOS pull node st up by about 60 nA, which starts the core
* on a slow pad ramp. On a carrier ramp that pull-up is far too slow, so an
* 80 fF capacitor from the rail kicks st up with the rail. While the core is
* off st stays high and MS1 pulls the PMOS gates low; once n1 rises MN3 pulls
* st down and holds it there against the stack and the kick. The core then
* runs by a rail of 0.6 V (0.7 V at slow_cold) on a 0.5 us ramp to 1.3 V.
xmps1 st1 vss vrect vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps2 st2 vss st1 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps3 st3 vss st2 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps4 st4 vss st3 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps5 st5 vss st4 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps6 st6 vss st5 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps7 st7 vss st6 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps8 st8 vss st7 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps9 st9 vss st8 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmps10 st vss st9 vrect sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xck vrect st cap_cmim w=7.3u l=7.3u
* 1 um long: at 0.5 um it leaked 100 nA at fast_hot with n1 near 0, which ate
* the kick, and at slow_cold it lost to the stack with the core running
xmn3 st n1 vss vss sg13_lv_nmos w=10u l=1u ng=2 as=1.9p ad=3.4p ps=10.8u pd=21.4u
xms1 n2 st vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire load
xcw_n1 n1 vss cparasitic c=3f
xcw_n2 n2 vss cparasitic c=4f
xcw_st st vss cparasitic c=1f
.ends bias
