ikaria readback: leg test {leg} at 10 uA forced, pad at {vdd}
* legs: 1 lower A, 2 upper A, 3 lower B, 4 upper B
* backward Euler (gear of order 1) and a current tolerance of 100 pA, kept from
* the search for the stops at the reset's edge (doc/failures.md): the pad moves
* at most 0.13 V/us, slow against the 100 ns step, and 100 pA is a thousandth
* of the smallest bias current.
.option maxord=1 abstol=100p
.include bench/fixture/tester.spice
.include circuit/ikaria.spice

.param on_a = {leg <= 2 ? 1 : 0}
.param lower = {leg == 1 ? 1 : (leg == 3 ? 1 : 0)}
.param forced = {lower ? -10u : 10u}
.param hold = {lower ? vdd : 0}

xdut rfa rfb vrect vreg rst_n vref tm2 tm1 tm0 atest 0 ikaria

vpad pad 0 pwl(0 0 10u {vdd})
rpad pad vrect 5
xdrv2 tm2 pin_driver level={vdd}
xdrv1 tm1 pin_driver level=0
xdrv0 tm0 pin_driver level={on_a ? 0 : vdd}
xtester atest tester_input
vrefs vref_src 0 dc {vref}
rref vref_src vref 10k

* RF pads: the forced leg takes 10 uA (out of the pad for a lower leg, into it
* for an upper one); the other pad is held at the pad voltage or at 0 V
* through 50 ohm. A tester channel that is not holding is 1 Gohm.
iforce_a 0 rfa pwl(0 0 20u 0 21u {on_a * forced})
iforce_b 0 rfb pwl(0 0 20u 0 21u {(1 - on_a) * forced})
vhold hold_src 0 dc {hold}
rhold_a hold_src rfa {on_a ? 1g : 50}
rhold_b hold_src rfb {on_a ? 50 : 1g}
cch_a rfa 0 10p
cch_b rfb 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(atest) v(rfa) v(rfb) v(vrect) i(vpad)
tran 10n 60u 0 100n
wrdata readback.dat v(atest) v(rfa) v(rfb) v(vrect) i(vpad)
.endc
.end
