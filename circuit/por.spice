* ikaria power-on reset, comparator with a switched divider tap
.subckt por vrect vreg vref ib rst_n vss

* VREG divider
* The comparator reads tap_rise (14/21, release at 0.90 V) while the reset is
* held and tap_fall (15/21, reset at 0.84 V) once it is released.
* 84 kohm unit, wide for matching
xrdiv1 vreg div1 vss rhigh w=1u l=57u
xrdiv2 div1 div2 vss rhigh w=1u l=57u
xrdiv3 div2 div3 vss rhigh w=1u l=57u
xrdiv4 div3 div4 vss rhigh w=1u l=57u
xrdiv5 div4 div5 vss rhigh w=1u l=57u
xrdiv6 div5 tap_fall vss rhigh w=1u l=57u
xrdiv7 tap_fall tap_rise vss rhigh w=1u l=57u
xrdiv8 tap_rise div8 vss rhigh w=1u l=57u
xrdiv9 div8 div9 vss rhigh w=1u l=57u
xrdiv10 div9 div10 vss rhigh w=1u l=57u
xrdiv11 div10 div11 vss rhigh w=1u l=57u
xrdiv12 div11 div12 vss rhigh w=1u l=57u
xrdiv13 div12 div13 vss rhigh w=1u l=57u
xrdiv14 div13 div14 vss rhigh w=1u l=57u
xrdiv15 div14 div15 vss rhigh w=1u l=57u
xrdiv16 div15 div16 vss rhigh w=1u l=57u
xrdiv17 div16 div17 vss rhigh w=1u l=57u
xrdiv18 div17 div18 vss rhigh w=1u l=57u
xrdiv19 div18 div19 vss rhigh w=1u l=57u
xrdiv20 div19 div20 vss rhigh w=1u l=57u
xrdiv21 div20 vss vss rhigh w=1u l=57u

* tap select, switches drive a gate only
xmselrn tap_rise hold sense vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmselrp tap_rise release sense vrect sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmselfn tap_fall release sense vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmselfp tap_fall hold sense vrect sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias mirror, 100 nA reference diode
xmref ib ib vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* tail 100 nA
xmtail tail ib vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
* 50 nA into the PMOS reference
xmpsink pbias ib vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpref pbias pbias vrect vrect sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair, 12 um2 each for offset
xmin1 stage1 sense tail vss sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmin2 mirror vref tail vss sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load, weak inversion for headroom at 0.85 V
xmload2 mirror mirror vrect vrect sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload1 stage1 mirror vrect vrect sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* second stage
* The pull-up runs through a mirror of the bias, so an unbiased comparator
* cannot release. The weak pull-down then holds the reset.
* four times the PMOS reference, 200 nA
xmlimit limit pbias vrect vrect sg13_lv_pmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* sized as the load, so stage 2 trips near balance
xmgain release stage1 limit vrect sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* weak pull-down, about 60 nA at release with eight in series
xmweak1 release tap_rise weak1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak2 weak1 tap_rise weak2 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak3 weak2 tap_rise weak3 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak4 weak3 tap_rise weak4 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak5 weak4 tap_rise weak5 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak6 weak5 tap_rise weak6 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak7 weak6 tap_rise weak7 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmweak8 weak7 tap_rise vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* The capacitor keeps release near vss while the rail ramps, because the
* drain junction of xmgain couples it to vrect before the pull-down has gate drive.
xcrelease release vss cap_cmim w=6u l=6u

* level restore on vrect, long NMOS so a low release reads as reset
xmholdn hold release vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmholdp hold release vrect vrect sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter on vreg
* Long devices and 0.2 pF give the reset edges of 50 to 100 ns. With short
* devices and only its wire load, a Newton step at the edge put rst_n volts
* outside the rails and the run died on a NaN (doc/failures.md).
xmoutn rst_n hold vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* twice the NMOS width for the hole mobility
xmoutp rst_n hold vreg vreg sg13_lv_pmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* edge capacitor, 216 fF
xcrst rst_n vss cap_cmim w=12u l=12u

* estimated wire load
xcw_sense sense vss cparasitic c=3f
xcw_tap_rise tap_rise vss cparasitic c=3f
xcw_tap_fall tap_fall vss cparasitic c=3f
xcw_release release vss cparasitic c=2f
xcw_rst_n rst_n vss cparasitic c=5f

.ends por
