Vetleap recovery from the all-low state
* ----------------------------------------------------------------------------
* latch.sp              Recovery from every output held at vss
* ----------------------------------------------------------------------------

* Every op-amp starts with its outputs at vss and its drive and Miller nodes
* at vdd, so every second stage is fully off. No state that the filter
* reaches with its start-up aid tied off is deeper. The output common mode
* of every integrator must come back to vcm.

.include aaf_fixture.spice

vinp   srcp  0  {vcm_level}
vinn   srcn  0  {vcm_level}

* ---------------------------------------------------------------- levels
.param level_low    = 0
.param level_high   = {vdd}
.csparam level_low  = {level_low}
.csparam level_high = {level_high}

* ---------------------------------------------------------------- all-low state
* The run uses uic, so every node that is not set here starts at 0 V. vdd is
* set, because its source would otherwise step it at the first time point
* and kick every node coupled to it. vcm, the inputs and rng charge through
* their source resistors in nanoseconds, and the bias, CMFB and aid nodes
* come up from ibias, which is deeper than the state that they would hold.
.ic v(vdd)={level_high}
.ic v(xdut.y1p)={level_low} v(xdut.y1n)={level_low} v(xdut.y2p)={level_low} v(xdut.y2n)={level_low}
.ic v(outp)={level_low} v(outn)={level_low}

* INT1 is its extraction, whose inner nets carry the schematic's names
* joined with an underscore.
.ic v(xdut.xint1.xota_drivep)={level_high} v(xdut.xint1.xota_driven)={level_high}
.ic v(xdut.xint1.xota_zerop)={level_high}  v(xdut.xint1.xota_zeron)={level_high}
.ic v(xdut.xint2.xota.drivep)={level_high} v(xdut.xint2.xota.driven)={level_high}
.ic v(xdut.xint2.xota.zerop)={level_high}  v(xdut.xint2.xota.zeron)={level_high}
.ic v(xdut.xint3.xota.drivep)={level_high} v(xdut.xint3.xota.driven)={level_high}
.ic v(xdut.xint3.xota.zerop)={level_high}  v(xdut.xint3.xota.zeron)={level_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(vcm)
save v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
save v(xdut.xint1.xota_drivep) v(xdut.xint1.xota_driven) v(xdut.xint1.xota_zerop) v(xdut.xint1.xota_zeron)
save v(xdut.xint2.xota.drivep) v(xdut.xint2.xota.driven) v(xdut.xint2.xota.zerop) v(xdut.xint2.xota.zeron)
save v(xdut.xint3.xota.drivep) v(xdut.xint3.xota.driven) v(xdut.xint3.xota.zerop) v(xdut.xint3.xota.zeron)

* ---------------------------------------------------------------- both ranges
* The 0.1 ns step puts the first time point about 1 ps after the start,
* where the post script checks every set level. With the aid tied off the
* filter takes about 1 ms to recover at slow_cold, so the record runs 2 ms
* and the fault's figure stays a measured recovery.
foreach rv 0 1
  alterparam rngv = $rv
  reset
  echo "v(vdd) $&level_high" > latch_levels_rng{$rv}.txt
  echo "v(xdut.y1p) $&level_low" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.y1n) $&level_low" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.y2p) $&level_low" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.y2n) $&level_low" >> latch_levels_rng{$rv}.txt
  echo "v(outp) $&level_low" >> latch_levels_rng{$rv}.txt
  echo "v(outn) $&level_low" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint1.xota_drivep) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint1.xota_driven) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint1.xota_zerop) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint1.xota_zeron) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint2.xota.drivep) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint2.xota.driven) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint2.xota.zerop) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint2.xota.zeron) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint3.xota.drivep) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint3.xota.driven) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint3.xota.zerop) $&level_high" >> latch_levels_rng{$rv}.txt
  echo "v(xdut.xint3.xota.zeron) $&level_high" >> latch_levels_rng{$rv}.txt
  tran 0.1n 2m 0 0.5u uic
  wrdata latch_rng{$rv}.dat v(vdd) v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn) v(xdut.xint1.xota_drivep) v(xdut.xint1.xota_driven) v(xdut.xint1.xota_zerop) v(xdut.xint1.xota_zeron) v(xdut.xint2.xota.drivep) v(xdut.xint2.xota.driven) v(xdut.xint2.xota.zerop) v(xdut.xint2.xota.zeron) v(xdut.xint3.xota.drivep) v(xdut.xint3.xota.driven) v(xdut.xint3.xota.zerop) v(xdut.xint3.xota.zeron)
end
.endc

.end
