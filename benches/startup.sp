Vetleap start-up and power-down release
* ----------------------------------------------------------------------------
* startup.sp            Start-up and settling of the whole filter
* ----------------------------------------------------------------------------

* The fixture's nodesets are left out on purpose: a transient with uic takes
* a nodeset as an initial condition, so the supply ramps would start from a
* precharged filter.
.include aaf_fixture.spice

* ---------------------------------------------------------------- source
* vdiff is a DC differential input, atone the tone's amplitude per side
.param vdiff = 0
.param atone = 0
.param ftone = 1k
vinp   srcp  tonep  pwl(0 {vstart*(vcm_level+vdiff/2)} {tramp} {vcm_level+vdiff/2})
vinn   srcn  tonen  pwl(0 {vstart*(vcm_level-vdiff/2)} {tramp} {vcm_level-vdiff/2})
vtonep tonep 0      sin(0 {atone}  {ftone})
vtonen tonen 0      sin(0 {-atone} {ftone})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vcm) v(ibias) v(rng) v(pd) v(inp) v(inn) v(outp) v(outn)
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
save v(xdut.vg1p) v(xdut.vg1m) v(xdut.vg2p) v(xdut.vg2m) v(xdut.vg3p) v(xdut.vg3m)

* ---------------------------------------------------------------- supply ramps from zero
* Every node starts at 0 V, and vdd, vcm, ibias, rng and the input rise
* together. The post script checks the first sample of every node.
alterparam vstart = 0
alterparam rngv = 0
alterparam tramp = 1u
reset
tran 0.1u 200u uic
wrdata startup_ramp_1us.dat v(vdd) v(vcm) v(ibias) v(rng) v(pd) v(inp) v(inn)
+ v(xdut.vg1p) v(xdut.vg1m) v(xdut.vg2p) v(xdut.vg2m) v(xdut.vg3p) v(xdut.vg3m)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

alterparam rngv = 1
alterparam tramp = 100u
reset
tran 0.1u 300u uic
wrdata startup_ramp_100us.dat v(vdd) v(vcm) v(ibias) v(rng) v(pd) v(inp) v(inn)
+ v(xdut.vg1p) v(xdut.vg1m) v(xdut.vg2p) v(xdut.vg2m) v(xdut.vg3p) v(xdut.vg3m)
+ v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

* ---------------------------------------------------------------- short power-down pulse
* 2 us of power-down from 20 us, released at 22 us
alterparam vstart = 1
alterparam tramp = 1u
alterparam rngv = 0
alterparam pdstep = 1
alterparam tpd = 20u
alterparam wpd = 2u
reset
tran 0.1u 200u
let ibias_pd_v = vecmax(v(ibias))
echo "ibias_pd_v = $&ibias_pd_v"
wrdata startup_pd_pulse.dat v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

* ---------------------------------------------------------------- release after a long power-down
* The operating point with pd high is not a discharged state. The resistor
* network still carries the applied input, so each integrator holds its DC
* point (y1 -74 mV, y2 -85 mV and the output +29 mV with 0.5 V in at tt).
* A 0.5 V differential input is held throughout and pd falls at 20 us.
foreach rv 0 1
  alterparam rngv = $rv
  alterparam vdiff = 0.5
  alterparam pdv = 1
  alterparam pdstep = -1
  alterparam tpd = 20u
  alterparam wpd = 1
  reset
  tran 0.2u 700u
  wrdata startup_pd_release_rng{$rv}.dat v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn) v(pd) v(vdd)
end
.endc

.end
