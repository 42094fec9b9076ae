* model block run: bridge legs, port current against port voltage
* The rail and the far port sit at the clamp level, so the far port's M2 holds
* the near pair's gate node at vss, as it does in each RF half period. The
* sweep of rfa then runs the lower leg forward (rfa below vss), both legs in
* reverse (rfa between vss and the rail) and the upper leg forward (rfa above
* the rail).
vrail vrect 0 dc {rail_v}
vfar rfb 0 dc {rail_v}
vport rfa 0 dc 0

xdut rfa rfb vrect 0 bridge

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vport -0.8 2.05 0.01
let port_current = -i(vport)
wrdata bridge_dc.dat port_current
.endc
