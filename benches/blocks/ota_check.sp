* ==================================================================
* ota_check.sp
* aaf_ota alone: bias point, headroom, gain, margin, power-down
* ==================================================================

.include build/netlist/aaf_ota.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27

* ------------------------------------------------------------------
* supplies and bias
* ------------------------------------------------------------------
vdd     vdd     0       {vdd}
vcm     vcm     0       {vdd/2}
vpdoff  pdoff   0       0
vpdon   pdon    0       {vdd}

* The ib pins take 5 uA each from a PMOS mirror as the bias tree does.
ibref   biasgate 0      5u
xmref   biasgate biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmol    ibol    biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmloop  ibloop  biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmpd    ibpd    biasgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2

* ------------------------------------------------------------------
* open loop, DC held through 1 GH
* ------------------------------------------------------------------
xol     vdd 0 ibol pdoff vcm olinp olinn olp oln olp oln aaf_ota
lolp    oln     olinp   1g
loln    olp     olinn   1g
colp    olinp   olsrc   1
coln    olinn   vcm     1
volsrc  olsrc   vcm     dc 0 ac 1
cloadop olp     0       6.5p
cloadon oln     0       6.5p
rloadop olp     vcm     500k
rloadon oln     vcm     500k

* ------------------------------------------------------------------
* integrator loop broken at the inputs
* ------------------------------------------------------------------
xloop   vdd 0 ibloop pdoff vcm lpinp lpinn lpp lpn lpp lpn aaf_ota
cfbp    lpp     vgn     6p
cfbn    lpn     vgp     6p
ldcp    lpp     vgn     1g
ldcn    lpn     vgp     1g
cvgp    vgp     0       0.5p
cvgn    vgn     0       0.5p
rvgp    vgp     vcm     1meg
rvgn    vgn     vcm     1meg
lbrp    vgp     lpinp   1g
lbrn    vgn     lpinn   1g
cbrp    lpinp   srcp    1
cbrn    lpinn   srcn    1
vsrcp   srcp    vcm     dc 0 ac 0.5
vsrcn   srcn    vcm     dc 0 ac -0.5
cloadlp lpp     0       6.5p
cloadln lpn     0       6.5p
rloadlp lpp     vcm     500k
rloadln lpn     vcm     500k

* ------------------------------------------------------------------
* powered down, own supply for its current
* ------------------------------------------------------------------
vddpd   vddpd   0       {vdd}
xpd     vddpd 0 ibpd pdon vcm pdinp pdinn pdp pdn pdp pdn aaf_ota
rpdp    pdp     pdinn   1meg
rpdn    pdn     pdinp   1meg
rpdlp   pdp     vcm     500k
rpdln   pdn     vcm     500k

.nodeset v(olp)={vdd/2} v(oln)={vdd/2} v(lpp)={vdd/2} v(lpn)={vdd/2}

.control
set num_threads=1
op

* bias point
let cm_error_mv = 1e3*abs((v(olp)+v(oln))/2 - v(vcm))
let diff_error_mv = 1e3*abs(v(olp)-v(oln))
let supply_ua = -1e6*i(vdd)
let pd_supply_ua = -1e6*i(vddpd)
echo "cm_error_mv = $&cm_error_mv"
echo "diff_error_mv = $&diff_error_mv"
echo "pd_supply_ua = $&pd_supply_ua"

* The shared vdd also feeds three bias mirror branches of 5 uA each.
let amp_supply_ua = (supply_ua - 20)/2
echo "supply_ua = $&amp_supply_ua"

* headroom of the tails
let tail_headroom_mv = 1e3*(@m.xol.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xol.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let cmtail_headroom_mv = 1e3*(@m.xol.xmcmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xol.xmcmtail.msky130_fd_pr__nfet_01v8[vdsat])
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "cmtail_headroom_mv = $&cmtail_headroom_mv"

* nulling resistance against the second stage
let gm2_us = 1e6*@m.xol.xmoutp.msky130_fd_pr__pfet_01v8[gm]
let rz_kohm = 1e-3/@m.xol.xmzp.msky130_fd_pr__nfet_01v8[gds]
let rz_gm2 = rz_kohm*gm2_us*1e-3
echo "gm2_us = $&gm2_us"
echo "rz_kohm = $&rz_kohm"
echo "rz_gm2 = $&rz_gm2"

ac dec 40 10 1g
let gain = v(olp)-v(oln)
let gain_db = db(gain)
meas ac a0_db find gain_db at=10
meas ac gbw_hz when gain_db=0
let loop = -(v(vgp)-v(vgn))/(v(lpinp)-v(lpinn))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=1
meas ac loop_phase_ugf find loop_phase when loop_db=0 fall=1
let pm_deg = 180 + loop_phase_ugf
if pm_deg > 360
  let pm_deg = pm_deg - 360
end
echo "a0_db = $&a0_db"
echo "gbw_hz = $&gbw_hz"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
