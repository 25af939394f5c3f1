* ---------------------------------------------------------------
* bias_check.sp   aaf_bias output currents and power-down
* ---------------------------------------------------------------
.include build/netlist/aaf_bias.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27

* ===================== op-amp diode load =====================
.subckt load_diode node vss
xd node node vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends load_diode

* ===================== supplies =====================
vdd_on   vdd_on   0  {vdd}
vdd_off  vdd_off  0  {vdd}
vdd_sat  vdd_sat  0  {vdd}
vhi      hi       0  {vdd}
vlo      lo       0  0

* ===================== running tree =====================
* The bias generator is a 2 uA source with 100 MOhm across it.
iin_on   0        ibias_on  2u
rin_on   ibias_on 0         100meg
xon      vdd_on 0 ibias_on lo out1_on out2_on out3_on aaf_bias
vm1_on   out1_on  d1_on  0
vm2_on   out2_on  d2_on  0
vm3_on   out3_on  d3_on  0
xd1_on   d1_on 0 load_diode
xd2_on   d2_on 0 load_diode
xd3_on   d3_on 0 load_diode

* ===================== powered-down tree =====================
iin_off  0         ibias_off  2u
rin_off  ibias_off 0          100meg
xoff     vdd_off 0 ibias_off hi out1_off out2_off out3_off aaf_bias
vm1_off  out1_off  d1_off  0
vm2_off  out2_off  d2_off  0
vm3_off  out3_off  d3_off  0
xd1_off  d1_off 0 load_diode
xd2_off  d2_off 0 load_diode
xd3_off  d3_off 0 load_diode

* ===================== output headroom =====================
* ib1 is forced by a source and swept across the op-amp diode range.
iin_sat  0         ibias_sat  2u
rin_sat  ibias_sat 0          100meg
xsat     vdd_sat 0 ibias_sat lo out1_sat d2_sat d3_sat aaf_bias
vout_sat out1_sat  0  0.6
xd2_sat  d2_sat 0 load_diode
xd3_sat  d3_sat 0 load_diode

.control
set num_threads=1

* operating point
op
let i1 = i(vm1_on)
let i2 = i(vm2_on)
let i3 = i(vm3_on)
let i_mean   = (i1 + i2 + i3) / 3
let i_max    = max(max(i1, i2), i3)
let i_min    = min(min(i1, i2), i3)
let spread   = 100 * (i_max - i_min) / i_mean
let v_load   = v(d1_on)
let v_ibias  = v(ibias_on)
let i_supply = -i(vdd_on)
let i_tree   = i_supply - (i1 + i2 + i3)
let v_pd     = v(ibias_off)
let i_pd_out = abs(i(vm1_off)) + abs(i(vm2_off)) + abs(i(vm3_off))
let i_pd_vdd = -i(vdd_off)
let i_pd_in  = v(ibias_off) / 100meg
echo "ib1_a = $&i1"
echo "ib2_a = $&i2"
echo "ib3_a = $&i3"
echo "ib_spread_pct = $&spread"
echo "load_diode_v = $&v_load"
echo "ibias_v_on = $&v_ibias"
echo "supply_on_a = $&i_supply"
echo "tree_a = $&i_tree"
echo "ibias_v_pd = $&v_pd"
echo "outputs_pd_a = $&i_pd_out"
echo "supply_pd_a = $&i_pd_vdd"

* output headroom
dc vout_sat 0.3 1.0 0.05
let i_out = i(vout_sat)
meas dc i_at_060 find i_out at=0.6
meas dc i_at_090 find i_out at=0.9
let droop = 100 * (1 - i_at_090 / i_at_060)
echo "ib1_at_0v6_a = $&i_at_060"
echo "ib1_at_0v9_a = $&i_at_090"
echo "droop_0v6_to_0v9_pct = $&droop"
.endc
.end
