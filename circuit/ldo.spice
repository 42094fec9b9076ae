* ldo: 1.0 V regulator, cascoded weak-inversion OTA driving a PMOS pass device
.subckt ldo vrect vref ib en vreg sense vss

* bias, 100 nA in, 400 nA tail
xmnib ib ib vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* four fingers of the reference
xmntail tail_en ib vss vss sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
* en low opens the tail and the two small sinks below
* Without the second switch the clamp drew 64 nA through xmpoff while off.
xmnen tail en tail_en vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnen2 sink_en en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cascode bias, tied to the tail
* A copy of the reference (23 nA at typical) feeds two long NMOS in series from
* vcas to the tail. Their drop, less the Vgs of the wide cascodes, holds the pair
* drains 90 mV (slow_cold) to 220 mV (fast_hot) above the tail, which leaves the
* pass gate room to fall to 0.54 V for 30 uA at a 1.10 V rail. The current
* returns through the tail, so the pair gets that much less.
xmnpb pb ib sink_en vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmppb pb pb vrect vrect sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpcs vcas pb vrect vrect sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmng1 vcas vcas gstack vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmng2 gstack vcas tail vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* input pair, weak inversion, long for matching
xmnfb dfb fb tail vss sg13_lv_nmos w=12u l=5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmnref dref vref tail vss sg13_lv_nmos w=12u l=5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* cascodes, both sides
* Both pair drains sit one cascode Vgs below vcas, so they match. The
* compensation capacitor drives dref, the low-impedance source of its cascode.
xmncfb mirror vcas dfb vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmncref gate vcas dref vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load
xmpmir mirror mirror vrect vrect sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmpout gate mirror vrect vrect sg13_lv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* en low pulls the pass gate to the rail
xmpoff gate en vrect vrect sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass device, 30 uA at 100 mV dropout slow_cold
xmpass vreg gate vrect vrect sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Miller lead across the pass device, 2 pF and a resistor from its gate to vreg
* The compensation capacitor's own loop reaches the pass gate through the
* cascode, which above about 0.2 MHz sets that path's current instead of the
* capacitor, so without the lead the pass gate and vreg act as two integrators
* near that loop's crossover: 29.7 deg at worst (ldo_loop, broken at the pass
* gate). The lead splits those two poles: 62.0 deg at worst.
* rhigh 1 x 200 um, 0.28 Mohm at typical, puts the lead's zero near 0.28 MHz.
* With the resistor on the gate's side, 0.57 Mohm gave 51.7 deg and 0.18 Mohm
* 56.1 deg; 1 pF gave 51.8 deg at best, 3 pF 67.0 deg but a slower start.
* Tied to vreg rather than to the rail or vss, the capacitor slows VREG's last
* approach, so on a cold start the pass device still charges VREG while the
* rail overshoots: the -6 dBm start at typical peaks at 1.319 V, against
* 1.324 V with the lead to vss and 1.333 V with it to the rail. The capacitor
* sits on the gate's side: in the other order one mismatch sample of the
* reset's threshold ramp (por, tt, sample 16) stopped with "timestep too
* small" at the reset's edge (doc/failures.md).
xcz gate gate_lead cap_cmim w=36.46u l=36.46u
xrz gate_lead vreg vss rhigh w=1u l=200u

* compensation, 5 pF from vreg to the cascode source
* On dref rather than the pass gate, it leaves the gate tied to vreg only
* through the lead's 0.28 Mohm, so the gate follows a rail step in part.
xcc vreg dref cap_cmim w=57.7u l=57.7u

* dref clamp
* A fast rise of vreg (start-up) pushes more current into dref than the pair
* sinks. The cascode turns off and dref would then climb with vreg and store
* the error on the capacitor, which the pair's 200 nA removes only slowly. The
* replica sets clampb one PMOS drop below dfb, so the clamp takes 200 nA once
* dref is 70 mV (slow_cold) to 110 mV (fast_hot) above dfb. Replica and clamp
* match, so their 15 nA each leave the pair balanced.
xmnr clampb ib sink_en vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmpr clampb clampb dfb dfb sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpcl vss clampb dref dref sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* divider, five 200 kohm segments, tap at 0.6
* Wide rhigh keeps the ratio within 5 mV (3 sigma) at VREG.
xrd1 sense d1 vss rhigh w=1.5u l=214.6u
xrd2 d1 fb vss rhigh w=1.5u l=214.6u
xrd3 fb d3 vss rhigh w=1.5u l=214.6u
xrd4 d3 d4 vss rhigh w=1.5u l=214.6u
xrd5 d4 vss vss rhigh w=1.5u l=214.6u

* output capacitor, 100 pF in 12 plates
* Each 74.48 um plate is 5547 um2, within the kit's 5625 um2 for one MIM
* device (MIM.g), and the twelve give 99.99 pF with their edges.
xcl1 vreg vss cap_cmim w=74.48u l=74.48u
xcl2 vreg vss cap_cmim w=74.48u l=74.48u
xcl3 vreg vss cap_cmim w=74.48u l=74.48u
xcl4 vreg vss cap_cmim w=74.48u l=74.48u
xcl5 vreg vss cap_cmim w=74.48u l=74.48u
xcl6 vreg vss cap_cmim w=74.48u l=74.48u
xcl7 vreg vss cap_cmim w=74.48u l=74.48u
xcl8 vreg vss cap_cmim w=74.48u l=74.48u
xcl9 vreg vss cap_cmim w=74.48u l=74.48u
xcl10 vreg vss cap_cmim w=74.48u l=74.48u
xcl11 vreg vss cap_cmim w=74.48u l=74.48u
xcl12 vreg vss cap_cmim w=74.48u l=74.48u

* estimated wire load
xcw_fb fb vss cparasitic c=5f
xcw_gate gate vss cparasitic c=5f
xcw_gate_lead gate_lead vss cparasitic c=2f
xcw_tail tail vss cparasitic c=2f
xcw_dfb dfb vss cparasitic c=3f
xcw_dref dref vss cparasitic c=5f
xcw_vcas vcas vss cparasitic c=4f
xcw_pb pb vss cparasitic c=2f
xcw_clampb clampb vss cparasitic c=2f
xcw_sink_en sink_en vss cparasitic c=2f
.ends ldo
