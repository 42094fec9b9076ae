* limiter: shunt clamp on the rectified rail
.subckt limiter vrect sense vref ib test vss

* feedback divider, 2.4 Mohm
* run tap 0.480 (onset 1.250 V), test tap 0.4286 (onset 1.400 V)
xrt1 sense t1 vss rhigh w=0.5u l=116u
xrt2 t1 t2 vss rhigh w=0.5u l=116u
xrt3 t2 t3 vss rhigh w=0.5u l=116u
xrt4 t3 tap_run vss rhigh w=0.5u l=74.2u
xrm tap_run tap_test vss rhigh w=0.5u l=41.7u
xrb1 tap_test b1 vss rhigh w=0.5u l=116u
xrb2 b1 b2 vss rhigh w=0.5u l=116u
xrb3 b2 vss vss rhigh w=0.5u l=116u

* tap select
* The switches carry no DC current, so their resistance adds no ratio error.
xminvp test_n test vrect vrect sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminvn test_n test vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsrun tap_run test_n tap vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstest tap_test test tap vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias, 100 nA sunk at ib
xmref ib ib vrect vrect sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four copies of MREF, 400 nA
xmtail tail ib vrect vrect sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* OTA, PMOS pair
* Pair and mirror work in weak inversion, so that 24 mV below the tap threshold
* (a rail of 1.20 V) the output falls to about 30 mV and the shunt stays off.
* Wells on vrect: the body effect lifts the tail, which buys gate swing for 8 mA.
xm1 d1 tap tail vrect sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xm2 gate vref tail vrect sg13_lv_pmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* long mirror against DIBL, which sets the gain
xm3 d1 d1 vss vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 gate d1 vss vss sg13_lv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* shunt, nine 5 um fingers, each contacted for 8 mA
* Minimum length leaks least per micron here (the halo raises the threshold of
* short devices). 45 um sinks 8 mA at slow_cold with 0.95 V on the gate and
* leaks 0.26 uA at fast_hot with the gate at 34 mV.
xmshunt vrect gate vss vss sg13_lv_nmos w=45u l=0.13u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u

* Miller compensation, 4 pF and 20 kohm
* The crossover (about 100 kHz) stays below gm_shunt/C_store at 10 uA of shunt
* current, and the resistor moves the zero into the left half plane. On a
* carrier ramp the capacitor lifts the gate with the rail once the hold lets
* go, and the 10 uA it carries at 2.6 V/us adds a 0.2 V step across the
* resistor, so the clamp catches the rail near the onset.
xcc cc vrect cap_cmim w=52u l=52u
xrz cc gate vss rppd w=0.5u l=40u

* shunt replica into the tail
* The tail grows by a few microamperes once the shunt conducts, so the OTA
* slews the gate fast when the carrier arrives or steps, and the extra current
* vanishes once the shunt is off.
* 0.9 um, 1/50 of the shunt
xmrep repl gate vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
* unit mirror into the tail
xmrepd repl repl vrect vrect sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrept rlim repl vrect vrect sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 21 kohm limits the replica's share to 4 to 10 uA above 1 mA of shunt
* current, where only 0.14 to 0.25 V lie between the rail and the tail.
* Unlimited, the share (20 uA at 1 mA) closes a loop through the tail that the
* pair returns at once on the gate side and only through the slow mirror on
* the other, and the clamp rings at 20 MHz near 1 mA.
xrlim rlim tail vss rppd w=0.5u l=40u

* up boost
* A second pair compares the same tap with vref. Its vref side current beyond
* 1.3 times its tap side (tap about 9 mV above vref) is mirrored with a gain of
* 40 into the OTA tail, which helps while the shunt still carries little. It
* feeds the tail rather than the gate because at fast_hot the mirrors leak
* some 0.2 uA at rest, and in the tail that current goes to the tap side and
* pulls the gate down.
* 100 nA, a copy of MREF
xmutail utail ib vrect vrect sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmutap udiode tap utail vrect sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmuref usum vref utail vrect sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1.3 times the tap side sets the dead zone
xmudiode udiode udiode vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmusub usum udiode vss vss sg13_lv_nmos w=1.3u l=2u ng=1 as=0.44p ad=0.44p ps=2.88u pd=2.88u
* gain 10, 2 um long against leakage at fast_hot
xmuexc usum usum vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmugain1 upmir usum vss vss sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* gain 4
xmupmir upmir upmir vrect vrect sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmugain2 tail upmir vrect vrect sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up hold on the shunt gate
* Until the rail passes about 0.97 V the hold pulls the shunt gate to vss, so
* the Miller capacitor cannot lift it and turn the shunt on while the store
* charges. The release compares t3 (0.571 of the rail) with vref and needs the
* bias. Without bias, and below the release, out stays low and the hold on.
* 100 nA, a copy of MREF
xmctail ctail ib vrect vrect sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The vref side is four times wider, which moves the release to
* t3 = vref - n Vt ln 4 (0.97 V at 27 C).
xmctap cdiode t3 ctail vrect sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcref out vref ctail vrect sg13_lv_pmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmcdiode cdiode cdiode vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcout out cdiode vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 5 fF: out is only a gate and must stay low against the wells while nothing
* is biased
xcout out vss cap_cmim w=1.8u l=1.8u

* hold driver
* The 60 fF from the rail carries the hold up on a fast ramp before the
* pull-up conducts. The pull-up is 2 um long because out only rises to the
* comparator's tail, about 0.3 V below the rail.
xmholdp hold out vrect vrect sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdn hold out vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xchold vrect hold cap_cmim w=6.3u l=6.3u
* pull-down, sinks the 10 uA that a 2.6 V/us rail pushes through the Miller
* capacitor, with the gate below 0.4 V from a 0.55 V rail at slow_cold
xmhold gate hold vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.9p ad=3.4p ps=10.8u pd=21.4u

.ends limiter
