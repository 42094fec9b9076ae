* ikaria top level: block instances and test-pin pull-downs
.subckt ikaria rfa rfb vrect vreg rst_n vref tm2 tm1 tm0 atest vss

xbridge rfa rfb vrect vss bridge
xlimiter vrect vrect vref ib_lim lim_test vss limiter
xldo vrect vref ib_ldo ldo_en vreg vreg vss ldo
xpor vrect vreg vref ib_por rst_n vss por
xbias vrect ib_lim ib_ldo ib_por vss bias
xtestmode tm2 tm1 tm0 ldo_en lim_test sel_vreg sel_rfa sel_rfb vrect vss testmode
xamux vreg rfa rfb sel_vreg sel_rfa sel_rfb vrect atest vss amux

* test-pin pull-downs, about 500 kohm
* An open pin reads 0 (run mode); a tester driver at 1.32 V spends 2.6 uA here.
xpull2 tm2 vss vss rhigh w=0.5u l=170u
xpull1 tm1 vss vss rhigh w=0.5u l=170u
xpull0 tm0 vss vss rhigh w=0.5u l=170u

.ends ikaria
