Vetleap integrator loop gains in both ranges
* ----------------------------------------------------------------------------
* stab.sp               DM and CM loop gain of each integrator
* ----------------------------------------------------------------------------

* Each integrator is rebuilt here around its own op-amp, banks and summing
* resistors, with every far end held at an AC ground, because the filter's
* wrappers tie the op-amp pins straight to their nets. The DM loop is broken
* at the op-amp inputs. The CM loop is broken at the op-amp outputs, with the
* CMFB sense ports on the far side, so the break cuts both the CMFB path and
* the path through the integrating capacitors. Both use Tian's method.

.include ../spice/aaf_passives.spice

* ---------------------------------------------------------------- controls
.param rngv = 1
.param dmv  = 0
.param dmi  = 0
.param cmv  = 0
.param cmi  = 0

* ---------------------------------------------------------------- supplies and references
vsup   vdd   0      {vdd}
vcmsrc vcms  0      {vdd/2}
rvcm   vcms  vcm    10k
vag    ag    0      {vdd/2}
iib    vdd   ibias  2u
rib    vdd   ibias  100meg
vrng   rngs  0      {rngv*vdd}
rrng   rngs  rng    1k
vpd    pd    0      0
xbias  vdd 0 ibias pd ib1 ib2 ib3  aaf_bias

* ---------------------------------------------------------------- INT1 loop
x1ota  vdd 0 ib1 pd vcm a1p a1m o1p o1n y1p y1n        aaf_ota
v1dp   a1p   vg1p   dc 0 ac {dmv}
v1dm   a1m   vg1m   dc 0 ac {-dmv}
i1dp   a1p   0      dc 0 ac {dmi}
i1dm   a1m   0      dc 0 ac {-dmi}
v1cp   y1p   o1p    dc 0 ac {cmv}
v1cn   y1n   o1n    dc 0 ac {cmv}
i1cp   y1p   0      dc 0 ac {cmi}
i1cn   y1n   0      dc 0 ac {cmi}
x1cp   vdd 0 rng y1p  vg1m  aaf_cint
x1cn   vdd 0 rng y1n  vg1p  aaf_cint
x1kp   vdd 0 rng ag   vg1p  aaf_cc13
x1kn   vdd 0 rng ag   vg1m  aaf_cc13
x1sp   vdd 0 rng y1p  ag    aaf_cc31
x1sn   vdd 0 rng y1n  ag    aaf_cc31
r1sp   ag    s1inp  5k
r1sn   ag    s1inn  5k
x1rip  s1inp vg1p 0  aaf_rin
x1rin  s1inn vg1m 0  aaf_rin
x1r11p y1p   vg1m 0  aaf_r11
x1r11n y1n   vg1p 0  aaf_r11
x1r12p ag    vg1m 0  aaf_r12
x1r12n ag    vg1p 0  aaf_r12
x1r21p y1p   ag   0  aaf_r21
x1r21n y1n   ag   0  aaf_r21
c1vp   vg1p  0    30f
c1vm   vg1m  0    30f
c1op   y1p   0    60f
c1on   y1n   0    60f

* ---------------------------------------------------------------- INT2 loop
* The lossless integrator gets a 10 MOhm DC path, which the global loop
* provides in the filter. It is open well below the loop's crossover.
x2ota  vdd 0 ib2 pd vcm a2p a2m o2p o2n y2p y2n        aaf_ota
v2dp   a2p   vg2p   dc 0 ac {dmv}
v2dm   a2m   vg2m   dc 0 ac {-dmv}
i2dp   a2p   0      dc 0 ac {dmi}
i2dm   a2m   0      dc 0 ac {-dmi}
v2cp   y2p   o2p    dc 0 ac {cmv}
v2cn   y2n   o2n    dc 0 ac {cmv}
i2cp   y2p   0      dc 0 ac {cmi}
i2cn   y2n   0      dc 0 ac {cmi}
x2cp   vdd 0 rng y2p  vg2m  aaf_cint
x2cn   vdd 0 rng y2n  vg2p  aaf_cint
x2r21p ag    vg2p 0  aaf_r21
x2r21n ag    vg2m 0  aaf_r21
x2r23p ag    vg2m 0  aaf_r23
x2r23n ag    vg2p 0  aaf_r23
x2r12p y2p   ag   0  aaf_r12
x2r12n y2n   ag   0  aaf_r12
x2r32p y2p   ag   0  aaf_r32
x2r32n y2n   ag   0  aaf_r32
r2dcp  y2p   vg2m 10meg
r2dcn  y2n   vg2p 10meg
c2vp   vg2p  0    30f
c2vm   vg2m  0    30f
c2op   y2p   0    60f
c2on   y2n   0    60f

* ---------------------------------------------------------------- INT3 loop
x3ota  vdd 0 ib3 pd vcm a3p a3m o3p o3n y3p y3n        aaf_ota
v3dp   a3p   vg3p   dc 0 ac {dmv}
v3dm   a3m   vg3m   dc 0 ac {-dmv}
i3dp   a3p   0      dc 0 ac {dmi}
i3dm   a3m   0      dc 0 ac {-dmi}
v3cp   y3p   o3p    dc 0 ac {cmv}
v3cn   y3n   o3n    dc 0 ac {cmv}
i3cp   y3p   0      dc 0 ac {cmi}
i3cn   y3n   0      dc 0 ac {cmi}
x3cp   vdd 0 rng y3p  vg3m  aaf_cint
x3cn   vdd 0 rng y3n  vg3p  aaf_cint
x3kp   vdd 0 rng ag   vg3p  aaf_cc31
x3kn   vdd 0 rng ag   vg3m  aaf_cc31
x3sp   vdd 0 rng y3p  ag    aaf_cc13
x3sn   vdd 0 rng y3n  ag    aaf_cc13
x3r32p ag    vg3p 0  aaf_r32
x3r32n ag    vg3m 0  aaf_r32
x3r33p y3p   vg3m 0  aaf_r33
x3r33n y3n   vg3p 0  aaf_r33
x3r23p y3p   ag   0  aaf_r23
x3r23n y3n   ag   0  aaf_r23
c3vp   vg3p  0    30f
c3vm   vg3m  0    30f
c3op   y3p   0    80f
c3on   y3n   0    80f
c3lp   y3p   0    4p
c3ln   y3n   0    4p

.nodeset v(y1p)={vdd/2} v(y1n)={vdd/2} v(y2p)={vdd/2} v(y2n)={vdd/2} v(y3p)={vdd/2} v(y3n)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rng 0 is the 10 kHz range, rng 1 the 40 kHz range
foreach rv 0 1
  alterparam rngv = $rv

* ---------------------------------------------------------------- operating point
  alterparam dmv = 0
  alterparam dmi = 0
  alterparam cmv = 0
  alterparam cmi = 0
  reset
  op
  * Outputs within 20 mV of vcm, so not the state latched at vss
  let op_dev = vector(6)
  let op_dev[0] = abs(v(y1p) - v(vcm))
  let op_dev[1] = abs(v(y1n) - v(vcm))
  let op_dev[2] = abs(v(y2p) - v(vcm))
  let op_dev[3] = abs(v(y2n) - v(vcm))
  let op_dev[4] = abs(v(y3p) - v(vcm))
  let op_dev[5] = abs(v(y3n) - v(vcm))
  let op_worst_mv = 1000 * vecmax(op_dev)
  echo "op_dev_rng{$rv}_mv = $&op_worst_mv"
  if op_worst_mv > 20
    echo "Error: an integrator output sits $&op_worst_mv mV away from vcm"
  end

* ---------------------------------------------------------------- DM, voltage injection
  alterparam dmv = 1
  reset
  ac dec 40 1k 1g
  let d1 = (v(a1p) - v(a1m))/2
  let b1 = (i(v1dp) - i(v1dm))/2
  let d2 = (v(a2p) - v(a2m))/2
  let b2 = (i(v2dp) - i(v2dm))/2
  let d3 = (v(a3p) - v(a3m))/2
  let b3 = (i(v3dp) - i(v3dm))/2
  wrdata stab_rng{$rv}_dm_v.dat b1 d1 b2 d2 b3 d3

* ---------------------------------------------------------------- DM, current injection
  alterparam dmv = 0
  alterparam dmi = 1
  reset
  ac dec 40 1k 1g
  let c1 = (v(a1p) - v(a1m))/2
  let a1 = (i(v1dp) - i(v1dm))/2
  let c2 = (v(a2p) - v(a2m))/2
  let a2 = (i(v2dp) - i(v2dm))/2
  let c3 = (v(a3p) - v(a3m))/2
  let a3 = (i(v3dp) - i(v3dm))/2
  wrdata stab_rng{$rv}_dm_i.dat a1 c1 a2 c2 a3 c3

* ---------------------------------------------------------------- CM, voltage injection
  alterparam dmi = 0
  alterparam cmv = 1
  reset
  ac dec 40 1k 1g
  let d1 = (v(y1p) + v(y1n))/2
  let b1 = (i(v1cp) + i(v1cn))/2
  let d2 = (v(y2p) + v(y2n))/2
  let b2 = (i(v2cp) + i(v2cn))/2
  let d3 = (v(y3p) + v(y3n))/2
  let b3 = (i(v3cp) + i(v3cn))/2
  wrdata stab_rng{$rv}_cm_v.dat b1 d1 b2 d2 b3 d3

* ---------------------------------------------------------------- CM, current injection
  alterparam cmv = 0
  alterparam cmi = 1
  reset
  ac dec 40 1k 1g
  let c1 = (v(y1p) + v(y1n))/2
  let a1 = (i(v1cp) + i(v1cn))/2
  let c2 = (v(y2p) + v(y2n))/2
  let a2 = (i(v2cp) + i(v2cn))/2
  let c3 = (v(y3p) + v(y3n))/2
  let a3 = (i(v3cp) + i(v3cn))/2
  wrdata stab_rng{$rv}_cm_i.dat a1 c1 a2 c2 a3 c3
end
.endc

.end
