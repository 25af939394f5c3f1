Vetleap start-up, power-down release and range change
* ----------------------------------------------------------------------------
* startup.sp            Start-up and settling of the whole filter
* ----------------------------------------------------------------------------

.include aaf_fixture.spice

* ---------------------------------------------------------------- source
* vdiff is a DC differential input, atone the 1 kHz amplitude per side
.param vdiff = 0
.param atone = 0
vinp   srcp  tonep  pwl(0 {vstart*(vdd/2+vdiff/2)} {tramp} {vdd/2+vdiff/2})
vinn   srcn  tonen  pwl(0 {vstart*(vdd/2-vdiff/2)} {tramp} {vdd/2-vdiff/2})
vtonep tonep 0      sin(0 {atone}  1k)
vtonen tonen 0      sin(0 {-atone} 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn) v(ibias) v(vdd)

* ---------------------------------------------------------------- supply ramps from zero
* Every node starts at 0 V, and vdd, vcm, ibias and the input rise together.
alterparam vstart = 0
alterparam rngv = 0
alterparam tramp = 1u
reset
tran 0.1u 200u uic
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm)
let cm3 = (v(outp) + v(outn))/2 - v(vcm)
wrdata startup_ramp_1us.dat cm1 cm2 cm3

alterparam rngv = 1
alterparam tramp = 100u
reset
tran 0.1u 300u uic
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm)
let cm3 = (v(outp) + v(outn))/2 - v(vcm)
wrdata startup_ramp_100us.dat cm1 cm2 cm3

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
let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm)
let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm)
let cm3 = (v(outp) + v(outn))/2 - v(vcm)
let ibias_pd_v = vecmax(v(ibias))
echo "ibias_pd_v = $&ibias_pd_v"
wrdata startup_pd_pulse.dat cm1 cm2 cm3

* ---------------------------------------------------------------- release after a long power-down
* The operating point with pd high is the fully discharged state. A 0.5 V
* differential input is held throughout and pd falls at 20 us.
foreach rv 0 1
  alterparam rngv = $rv
  alterparam vdiff = 0.5
  alterparam pdv = 1
  alterparam pdstep = -1
  alterparam wpd = 1
  reset
  tran 0.2u 700u
  let cm1 = (v(xdut.y1p) + v(xdut.y1n))/2 - v(vcm)
  let cm2 = (v(xdut.y2p) + v(xdut.y2n))/2 - v(vcm)
  let cm3 = (v(outp) + v(outn))/2 - v(vcm)
  let vout = v(outp) - v(outn)
  wrdata startup_pd_release_rng{$rv}.dat cm1 cm2 cm3 vout
end

* ---------------------------------------------------------------- range change under a tone
* 1 kHz at 1 Vpp differential. rng falls at 1 ms, and the reference run
* stays in the 10 kHz range throughout.
alterparam vdiff = 0
alterparam pdv = 0
alterparam pdstep = 0
alterparam atone = 0.25
alterparam rngv = 0
reset
tran 0.5u 1.6m
let vout = v(outp) - v(outn)
wrdata startup_range_reference.dat vout
alterparam rngv = 1
alterparam rngstep = -1
alterparam trng = 1m
reset
tran 0.5u 1.6m
let vout = v(outp) - v(outn)
wrdata startup_range.dat vout
.endc

.end
