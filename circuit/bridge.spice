* bridge: Darlington-pair bridge rectifier with its storage capacitor
.subckt bridge rfa rfb vrect vss

* lower leg on rfa, Darlington pair
* M2 pulls xa to vss while rfb is high; the equal gate capacitances of M1
* and M2 then hold it there, so M1 conducts like a diode from vss to rfa.
* 80 um trades drop against port capacitance (about 90 fF across the ports).
xm1a vss xa rfa vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.1u pd=96.7u
* matched to M1 so the two gate capacitances halve in series
xm2a vss rfb xa vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.1u pd=96.7u

* lower leg on rfb, mirror image
xm1b vss xb rfb vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.1u pd=96.7u
xm2b vss rfa xb vss sg13_lv_nmos w=80u l=0.13u ng=16 as=15.2p ad=16.7p ps=86.1u pd=96.7u

* upper legs, diode-connected PMOS, well on vrect
* Wider PMOS gained nothing in efficiency at -6 dBm and only added capacitance.
xmpa vrect vrect rfa vrect sg13_lv_pmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.0u pd=53.6u
xmpb vrect vrect rfb vrect sg13_lv_pmos w=40u l=0.13u ng=8 as=7.6p ad=9.1p ps=43.0u pd=53.6u

* storage, 200 pF of MIM in 24 plates
* 74.48 um is the largest square plate that the kit allows (5625 um2)
xcs1 vrect vss cap_cmim w=74.48u l=74.48u
xcs2 vrect vss cap_cmim w=74.48u l=74.48u
xcs3 vrect vss cap_cmim w=74.48u l=74.48u
xcs4 vrect vss cap_cmim w=74.48u l=74.48u
xcs5 vrect vss cap_cmim w=74.48u l=74.48u
xcs6 vrect vss cap_cmim w=74.48u l=74.48u
xcs7 vrect vss cap_cmim w=74.48u l=74.48u
xcs8 vrect vss cap_cmim w=74.48u l=74.48u
xcs9 vrect vss cap_cmim w=74.48u l=74.48u
xcs10 vrect vss cap_cmim w=74.48u l=74.48u
xcs11 vrect vss cap_cmim w=74.48u l=74.48u
xcs12 vrect vss cap_cmim w=74.48u l=74.48u
xcs13 vrect vss cap_cmim w=74.48u l=74.48u
xcs14 vrect vss cap_cmim w=74.48u l=74.48u
xcs15 vrect vss cap_cmim w=74.48u l=74.48u
xcs16 vrect vss cap_cmim w=74.48u l=74.48u
xcs17 vrect vss cap_cmim w=74.48u l=74.48u
xcs18 vrect vss cap_cmim w=74.48u l=74.48u
xcs19 vrect vss cap_cmim w=74.48u l=74.48u
xcs20 vrect vss cap_cmim w=74.48u l=74.48u
xcs21 vrect vss cap_cmim w=74.48u l=74.48u
xcs22 vrect vss cap_cmim w=74.48u l=74.48u
xcs23 vrect vss cap_cmim w=74.48u l=74.48u
xcs24 vrect vss cap_cmim w=74.48u l=74.48u

.ends bridge
