* ---------------------------------------------------------------
* bank_check.sp   aaf_bank ratio, switch resistance and leakage
* ---------------------------------------------------------------
.include build/netlist/aaf_bank.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd  = 1.8
.param vcm  = {vdd/2}
.temp 27

* ===================== supplies =====================
vdd  vdd  0  {vdd}
vss  vss  0  0
vhi  hi   0  {vdd}
vlo  lo   0  0

* ===================== capacitance, integrating size =====================
* Each bank holds top at vcm through a voltage source (virtual ground) and
* drives bot with a unit AC tone. The current into top gives C.
vbot_c4  bot_c4  0  dc {vcm} ac 1
vtop_c4  top_c4  0  {vcm}
xc4      vdd vss lo bot_c4 top_c4 aaf_bank w=54 l=54

vbot_c1  bot_c1  0  dc {vcm} ac 1
vtop_c1  top_c1  0  {vcm}
xc1      vdd vss hi bot_c1 top_c1 aaf_bank w=54 l=54

* ===================== capacitance, coupling size =====================
vbot_k4  bot_k4  0  dc {vcm} ac 1
vtop_k4  top_k4  0  {vcm}
xk4      vdd vss lo bot_k4 top_k4 aaf_bank w=10.5 l=10.5

vbot_k1  bot_k1  0  dc {vcm} ac 1
vtop_k1  top_k1  0  {vcm}
xk1      vdd vss hi bot_k1 top_k1 aaf_bank w=10.5 l=10.5

* ===================== switch resistance =====================
* A 1 uA test current enters unit1 of a bank in the 10 kHz range. The
* blocking caps leave the series gate as its only DC path to top.
vbot_r   bot_r   0  {vcm}
vtop_r   top_r   0  {vcm}
xr       vdd vss lo bot_r top_r aaf_bank w=54 l=54
itest    0  xr.unit1  1u

* ===================== leakage into top =====================
* bot sits 0.35 V above or below top. Off series gates leak in the 40 kHz
* range and off shorting gates in the 10 kHz range.
vbot_lp1  bot_lp1  0  {vcm+0.35}
vtop_lp1  top_lp1  0  {vcm}
xlp1      vdd vss hi bot_lp1 top_lp1 aaf_bank w=54 l=54
vbot_ln1  bot_ln1  0  {vcm-0.35}
vtop_ln1  top_ln1  0  {vcm}
xln1      vdd vss hi bot_ln1 top_ln1 aaf_bank w=54 l=54
vbot_lp0  bot_lp0  0  {vcm+0.35}
vtop_lp0  top_lp0  0  {vcm}
xlp0      vdd vss lo bot_lp0 top_lp0 aaf_bank w=54 l=54
vbot_ln0  bot_ln0  0  {vcm-0.35}
vtop_ln0  top_ln0  0  {vcm}
xln0      vdd vss lo bot_ln0 top_ln0 aaf_bank w=54 l=54

.control
set num_threads=1
set wr_singlescale

* operating point
op
let r_switch   = (v(xr.unit1) - v(top_r)) / 1u
let leak_hi_p  = -i(vtop_lp1)
let leak_hi_n  = -i(vtop_ln1)
let leak_lo_p  = -i(vtop_lp0)
let leak_lo_n  = -i(vtop_ln0)
let supply     = -i(vdd)
let v_sel_hi   = v(xc1.sel)
let v_sel_lo   = v(xc4.sel)
echo "r_switch_ohm = $&r_switch"
echo "leak_40k_plus_a = $&leak_hi_p"
echo "leak_40k_minus_a = $&leak_hi_n"
echo "leak_10k_plus_a = $&leak_lo_p"
echo "leak_10k_minus_a = $&leak_lo_n"
echo "supply_a = $&supply"
echo "sel_40k_v = $&v_sel_hi"
echo "sel_10k_v = $&v_sel_lo"

* bank capacitance
ac lin 1 10k 10k
let omega  = 2*pi*frequency
let c_int4 = imag(i(vtop_c4)) / omega
let c_int1 = imag(i(vtop_c1)) / omega
let c_cpl4 = imag(i(vtop_k4)) / omega
let c_cpl1 = imag(i(vtop_k1)) / omega
let ratio_int = c_int4 / c_int1
let ratio_cpl = c_cpl4 / c_cpl1
let error_int = 100 * (ratio_int / 4 - 1)
let error_cpl = 100 * (ratio_cpl / 4 - 1)
let c_int1_pf = c_int1 * 1e12
let c_int4_pf = c_int4 * 1e12
let c_cpl1_pf = c_cpl1 * 1e12
let c_cpl4_pf = c_cpl4 * 1e12
echo "c_int_40k_pf = $&c_int1_pf"
echo "c_int_10k_pf = $&c_int4_pf"
echo "ratio_int = $&ratio_int"
echo "ratio_int_error_pct = $&error_int"
echo "c_cpl_40k_pf = $&c_cpl1_pf"
echo "c_cpl_10k_pf = $&c_cpl4_pf"
echo "ratio_cpl = $&ratio_cpl"
echo "ratio_cpl_error_pct = $&error_cpl"
.endc
.end
