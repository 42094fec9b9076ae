ikaria limiter_dc: rail of the limiter alone when 1 mA is fed into it
* The rail is fed from a current source, as by the rectifier, so the limiter
* alone sets its voltage. Of the 1 mA, the divider and the bias branches take
* a few microamperes and the shunt the rest. The reference comes through
* 10 kohm, the bias current is sunk at ib, and the test pin is held low.
iin 0 vrect dc 1m
vrefsrc vref_pad 0 dc {vref}
rref vref_pad vref 10k
ibias ib 0 dc 100n
rtest test 0 10k

xdut vrect vrect vref ib test 0 limiter

.control
set num_threads=1
op
let vrect_v = v(vrect)
print vrect_v
.endc
.end
