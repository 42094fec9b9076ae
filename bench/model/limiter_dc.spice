* model block run: limiter rail current against the rail, test pin low
* The bias block feeds the limiter as in the IP, and its own rail current is
* kept apart (it is counted with the quiescent load). The sweep starts above
* the hold's release (0.97 V at typical, near 1.0 V at slow_cold), where the
* rail current steps.
vrail rail 0 dc 1.2
vmlim rail vrect_lim dc 0
vmbias rail vrect_bias dc 0
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k
rtest test 0 10k

xlim vrect_lim vrect_lim vref ib_lim test 0 limiter
xbias vrect_bias ib_lim ib_ldo ib_por 0 bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrail 1.05 1.34 0.001
let limiter_current = i(vmlim)
wrdata limiter_dc.dat limiter_current
.endc
