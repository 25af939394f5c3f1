Vetleap integrator loop gains in both ranges
* ----------------------------------------------------------------------------
* stab.sp               DM and CM loop gain of each integrator
* ----------------------------------------------------------------------------

* Each integrator is instantiated by name, so a drawn INT1 is simulated from
* its extraction, and its loops are broken outside the cell. The DM loop is
* broken between the virtual grounds and the op-amp inputs. The CM loop is
* broken between the op-amp outputs and the integrator outputs, which the
* CMFB senses, so the break cuts both the CMFB path and the path through the
* integrating capacitors. Both use Tian's method. Every neighbour's far end
* is held at an AC ground.

.include ../spice/aaf_int1.spice
.include ../spice/aaf_int2.spice
.include ../spice/aaf_int3.spice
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

* ---------------------------------------------------------------- trim bus
* The resistors' gates at the nominal code, from a driver of their own
.param trim_code = 13
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}
vtrim4 trim4 0      {trim_bit4*vdd}
vtrim3 trim3 0      {trim_bit3*vdd}
vtrim2 trim2 0      {trim_bit2*vdd}
vtrim1 trim1 0      {trim_bit1*vdd}
vtrim0 trim0 0      {trim_bit0*vdd}
xtrim  vdd 0 trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_trimdrv

* ---------------------------------------------------------------- INT1
xint1  vdd 0 ib1 pd vcm rng vg1p vg1m a1p a1m o1p o1n y1p y1n ag ag  aaf_int1

* breaks
v1dp   a1p   vg1p   dc 0 ac {dmv}
v1dm   a1m   vg1m   dc 0 ac {-dmv}
i1dp   a1p   0      dc 0 ac {dmi}
i1dm   a1m   0      dc 0 ac {-dmi}
v1cp   y1p   o1p    dc 0 ac {cmv}
v1cn   y1n   o1n    dc 0 ac {cmv}
i1cp   y1p   0      dc 0 ac {cmi}
i1cn   y1n   0      dc 0 ac {cmi}

* inputs: source, own feedback, y2
r1sp   ag    s1inp  5k
r1sn   ag    s1inn  5k
c1wp   s1inp 0      20f
c1wn   s1inn 0      20f
x1rip  s1inp vg1p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_rin
x1rin  s1inn vg1m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_rin
x1r11p y1p   vg1m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r11
x1r11n y1n   vg1p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r11
x1r12p ag    vg1m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r12
x1r12n ag    vg1p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r12

* loads: R21 into INT2, INT3's coupling bank
x1r21p y1p   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r21
x1r21n y1n   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r21
x1kp   vdd 0 rng y1p ag  aaf_cc31
x1kn   vdd 0 rng y1n ag  aaf_cc31

* ---------------------------------------------------------------- INT2
* The lossless integrator gets a 10 MOhm DC path, which the global loop
* provides in the filter. It is open well below the loop's crossover.
xint2  vdd 0 ib2 pd vcm rng vg2p vg2m a2p a2m o2p o2n y2p y2n        aaf_int2

* breaks
v2dp   a2p   vg2p   dc 0 ac {dmv}
v2dm   a2m   vg2m   dc 0 ac {-dmv}
i2dp   a2p   0      dc 0 ac {dmi}
i2dm   a2m   0      dc 0 ac {-dmi}
v2cp   y2p   o2p    dc 0 ac {cmv}
v2cn   y2n   o2n    dc 0 ac {cmv}
i2cp   y2p   0      dc 0 ac {cmi}
i2cn   y2n   0      dc 0 ac {cmi}

* inputs: y1, y3
x2r21p ag    vg2p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r21
x2r21n ag    vg2m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r21
x2r23p ag    vg2m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r23
x2r23n ag    vg2p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r23
r2dcp  y2p   vg2m   10meg
r2dcn  y2n   vg2p   10meg

* loads: R12 into INT1, R32 into INT3
x2r12p y2p   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r12
x2r12n y2n   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r12
x2r32p y2p   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r32
x2r32n y2n   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r32

* ---------------------------------------------------------------- INT3
xint3  vdd 0 ib3 pd vcm rng vg3p vg3m a3p a3m o3p o3n y3p y3n ag ag  aaf_int3

* breaks
v3dp   a3p   vg3p   dc 0 ac {dmv}
v3dm   a3m   vg3m   dc 0 ac {-dmv}
i3dp   a3p   0      dc 0 ac {dmi}
i3dm   a3m   0      dc 0 ac {-dmi}
v3cp   y3p   o3p    dc 0 ac {cmv}
v3cn   y3n   o3n    dc 0 ac {cmv}
i3cp   y3p   0      dc 0 ac {cmi}
i3cn   y3n   0      dc 0 ac {cmi}

* inputs: y2, own feedback
x3r32p ag    vg3p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r32
x3r32n ag    vg3m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r32
x3r33p y3p   vg3m vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r33
x3r33n y3n   vg3p vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r33

* loads: R23 into INT2, INT1's coupling bank, the converter
x3r23p y3p   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r23
x3r23n y3n   ag   vdd 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r23
x3kp   vdd 0 rng y3p ag  aaf_cc13
x3kn   vdd 0 rng y3n ag  aaf_cc13
c3lp   y3p   0      4p
c3ln   y3n   0      4p

.nodeset v(y1p)={vdd/2} v(y1n)={vdd/2} v(y2p)={vdd/2} v(y2n)={vdd/2} v(y3p)={vdd/2} v(y3n)={vdd/2}
.nodeset v(vg1p)={vdd/2} v(vg1m)={vdd/2} v(vg2p)={vdd/2} v(vg2m)={vdd/2} v(vg3p)={vdd/2} v(vg3m)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rng 0 is the 10 kHz range, rng 1 the 40 kHz range
foreach rv 0 1
  alterparam rngv = $rv

* ---------------------------------------------------------------- operating point
* The post script fails the run unless every output sits within 20 mV of
* vcm, so that no loop is measured around the state latched at vss.
  alterparam dmv = 0
  alterparam dmi = 0
  alterparam cmv = 0
  alterparam cmi = 0
  reset
  op
  let op_vcm = v(vcm)
  let op_y1p = v(y1p)
  let op_y1n = v(y1n)
  let op_y2p = v(y2p)
  let op_y2n = v(y2n)
  let op_y3p = v(y3p)
  let op_y3n = v(y3n)
  wrdata stab_rng{$rv}_op.dat op_vcm op_y1p op_y1n op_y2p op_y2n op_y3p op_y3n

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
