ldo loop gain, broken at the pass device's gate

* rail pad and storage capacitor
vpad pad 0 {vdd}
rpad pad vrect 5
xcstore vrect 0 cap_cmim w=365.1u l=365.1u

* reference through its source impedance
vvref vref_src 0 {vref}
rvref vref_src vref 10k

* bias, with the limiter's input stood in by its diode
* The limiter itself is left out, since a pad at the fast_hot supply sits in its clamp.
xbias vrect ib_lim ib_ldo ib_por 0 bias
xmplim ib_lim ib_lim vrect vrect sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* regulator, enabled, rail current through vmrail
* Every loop of the regulator passes the pass device's gate: the divider
* through the amplifier, and the compensation capacitor through the cascode.
vmrail vrect vrect_ldo dc 0
ren vrect en 1k
xldo vrect_ldo vref ib_ldo en vreg vreg 0 gate gate_load ldo_broken
vbreak gate_load gate dc 0 ac 0
ibreak 0 gate_load dc 0 ac 0

* loads and reset, their current through vmload
vmload vreg load dc 0
iload load 0 {iload}
xpor vrect load vref ib_por rst_n 0 por

.control
set num_threads=1
op
let vreg_v = v(vreg)
* quiescent current: rail current less what leaves vreg into the loads
let iq_ldo_ua = 1e6 * (i(vmrail) - i(vmload))

* loop gain, only at a set point within 15 mV of 1.0 V
* The command fails on the message below and on any missing file, so a
* missed set point cannot pass.
if (abs(vreg_v - 1.0) <= 0.015) & (iq_ldo_ua > 0) & (iq_ldo_ua < 50)
  echo "vreg_v = $&vreg_v"
  echo "iq_ldo_ua = $&iq_ldo_ua"
  set wr_singlescale
  set wr_vecnames
  alter vbreak ac = 1
  ac dec 20 10 1g
  wrdata loop_v.dat v(gate) v(gate_load)
  alter vbreak ac = 0
  alter ibreak ac = 1
  ac dec 20 10 1g
  wrdata loop_i.dat i(vbreak)
else
  echo "ldo_loop: VREG of $&vreg_v V or quiescent current of $&iq_ldo_ua uA out of range"
end
.endc

.end
