limiter loop gain at a set shunt current, broken at the shunt's gate

* rail fed by a current source, as by the rectifier
* Its value is trimmed in .control until the shunt alone carries {ishunt}. The
* limiter is drawn, and its extracted devices have no names to probe, so the
* shunt current is taken as the limiter's ground current less that of an idle
* limiter at 1.20 V. The idle one lacks the replica's share of the tail
* (at most 1/50 of the shunt current), so the shunt is set up to 2% low.
iin 0 vrect dc {ishunt}

* 5% step of the feed for the ringing run, with a marker that rises with it
* The command sets ringing to 1 at the one shunt current of that run.
vstep step 0 dc 0 pulse(0 1 0.2u 2n 2n 1 2)
gstep 0 vrect step 0 {0.05 * ishunt}
.csparam ring_run = {ringing}

* trapezoidal integration for the ringing run: gear damps a weakly damped
* ring at tens of MHz numerically and hides it
.option method=trap

* bridge with its 200 pF store, ports idle
xbridge rfa rfb vrect 0 bridge
rrfa rfa 0 50
rrfb rfb 0 50

* reference, bias and bias loads
vrefsrc vref_pad 0 {vref}
rref vref_pad vref 10k
xbias vrect ib_lim ib_ldo ib_por 0 bias
xmldo ib_ldo ib_ldo 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpor ib_por ib_por 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* limiter, loop broken at the gates of the shunt and its replica
* Every loop of the limiter passes those gates: the divider through the
* amplifier, the Miller capacitor and the replica's share of the tail.
rtest lim_test 0 10k
xlimiter vrect vrect vref ib_lim lim_test lim_vss gate gate_load limiter_broken
vground lim_vss 0 0
vbreak gate_load gate dc 0 ac 0
ibreak 0 gate_load dc 0 ac 0

* second limiter on a rail held at 1.20 V, idle, for its own current
vleak leak_pad 0 1.2
rleak leak_pad leak_rail 5
rref_leak vref_pad vref_leak 10k
xbias_leak leak_rail ib_lim_leak ib_ldo_leak ib_por_leak 0 bias
xmldo_leak ib_ldo_leak ib_ldo_leak 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpor_leak ib_por_leak ib_por_leak 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
rtest_leak lim_test_leak 0 10k
xlimiter_leak leak_rail leak_rail vref_leak ib_lim_leak lim_test_leak leak_vss limiter
vground_leak leak_vss 0 0

.save v(vrect) v(step) v(gate) v(gate_load) i(vbreak) v(leak_rail) i(vground) i(vground_leak)

.control
set num_threads=1
op
let start = @iin[dc]
set target = $&start

* trim the feed for the other loads on the rail
* Each op opens a new plot, so the target is kept in a variable. One round
* lands within 0.1 nA, and the second confirms it.
repeat 2
  let feed = @iin[dc] + $target - (i(vground) - i(vground_leak))
  alter iin dc = $&feed
  op
end

* operating point
let shunt_ua = 1e6 * (i(vground) - i(vground_leak))
let idle_ua = 1e6 * i(vground_leak)
let vrect_v = v(vrect)
let leak_v = v(leak_rail)
let idle_miss = abs(leak_v - 1.2) >= 0.01
let shunt_miss = abs(shunt_ua - 1e6 * $target) >= 1e4 * $target
print vrect_v
if idle_miss
  echo "limiter_loop: idle rail not at 1.20 V but $&leak_v V"
end
if shunt_miss
  echo "limiter_loop: shunt current not reached, $&shunt_ua uA"
end

* loop gain and ringing, only at the right operating point
* The command fails on either message above and on any missing file, so a
* wrong operating point cannot pass.
if (idle_miss = 0) & (shunt_miss = 0)
  print idle_ua shunt_ua
  set wr_singlescale
  set wr_vecnames
  alter vbreak ac = 1
  ac dec 20 1 10g
  wrdata loop_v.dat v(gate) v(gate_load)
  alter vbreak ac = 0
  alter ibreak ac = 1
  ac dec 20 1 10g
  wrdata loop_i.dat i(vbreak)
  if ring_run
    tran 1n 3.3u 0 1n
    wrdata ring.dat v(vrect) v(step)
  end
end
.endc
.end
