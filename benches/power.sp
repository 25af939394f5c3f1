Vetleap idle supply power in both ranges
* ----------------------------------------------------------------------------
* power.sp              Supply power with the bias current, idle
* ----------------------------------------------------------------------------

* The bias current and its 100 MOhm shunt hang from vdd, so the supply
* current of vsup already holds them.

.include aaf_fixture.spice
.include aaf_nodeset.spice

vinp   srcp  0  dc {vcm_level}
vinn   srcn  0  dc {vcm_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vsup) v(vdd) v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

* ---------------------------------------------------------------- both ranges
* The post script averages from 100 us.
foreach rv 0 1
  alterparam rngv = $rv
  reset
  tran 1u 200u
  let supply = -i(vsup)
  wrdata power_rng{$rv}.dat supply v(vdd) v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
end
.endc

.end
