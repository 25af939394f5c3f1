Vetleap recovery from the all-low state
* ----------------------------------------------------------------------------
* latch.sp              Recovery from every output held at vss
* ----------------------------------------------------------------------------

* The run starts from the state that the filter holds with its start-up aid
* tied off: every integrator output at vss, every second stage off with its
* Miller node at the drive level, and the supply, bias and vcm at their
* levels. Without uic the operating point is solved with the nodes below
* held, so every other node (virtual grounds, CMFB, kick, bias) starts at
* its own consistent level. Every output common mode must come back to vcm.

.include aaf_fixture.spice

vinp   srcp  0  {vcm_level}
vinn   srcn  0  {vcm_level}

* ---------------------------------------------------------------- held levels
* INT2 and INT3 hold their drive nodes at vdd. INT1's pair sees 0.38 vcm
* from the input, and with the aid tied off its drive node settles 0.76 V
* below vdd at slow_cold, with the second stage just off. At the faster
* corners INT1 has no such level and comes up alone, so it starts from the
* same level below vdd.
.param held_vsg     = 0.76
.param level_drive1 = {vdd - held_vsg}
.param level_drive  = {vdd}
.csparam level_drive1 = {vdd - held_vsg}
.csparam level_drive  = {vdd}

* ---------------------------------------------------------------- all-low state
* INT1 is its extraction, whose inner nets carry the schematic's names
* joined with an underscore.
.ic v(xdut.y1p)=0 v(xdut.y1n)=0 v(xdut.y2p)=0 v(xdut.y2n)=0 v(outp)=0 v(outn)=0
.ic v(xdut.xint1.xota_drivep)={level_drive1} v(xdut.xint1.xota_driven)={level_drive1}
.ic v(xdut.xint1.xota_zerop)={level_drive1}  v(xdut.xint1.xota_zeron)={level_drive1}
.ic v(xdut.xint2.xota.drivep)={level_drive}  v(xdut.xint2.xota.driven)={level_drive}
.ic v(xdut.xint2.xota.zerop)={level_drive}   v(xdut.xint2.xota.zeron)={level_drive}
.ic v(xdut.xint3.xota.drivep)={level_drive}  v(xdut.xint3.xota.driven)={level_drive}
.ic v(xdut.xint3.xota.zerop)={level_drive}   v(xdut.xint3.xota.zeron)={level_drive}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
save v(xdut.xint1.xota_drivep) v(xdut.xint1.xota_driven) v(xdut.xint1.xota_zerop) v(xdut.xint1.xota_zeron)
save v(xdut.xint2.xota.drivep) v(xdut.xint2.xota.driven) v(xdut.xint2.xota.zerop) v(xdut.xint2.xota.zeron)
save v(xdut.xint3.xota.drivep) v(xdut.xint3.xota.driven) v(xdut.xint3.xota.zerop) v(xdut.xint3.xota.zeron)

* set levels, for the post script's start check
echo "v(xdut.y1p) 0" > latch_levels.txt
echo "v(xdut.y1n) 0" >> latch_levels.txt
echo "v(xdut.y2p) 0" >> latch_levels.txt
echo "v(xdut.y2n) 0" >> latch_levels.txt
echo "v(outp) 0" >> latch_levels.txt
echo "v(outn) 0" >> latch_levels.txt
echo "v(xdut.xint1.xota_drivep) $&level_drive1" >> latch_levels.txt
echo "v(xdut.xint1.xota_driven) $&level_drive1" >> latch_levels.txt
echo "v(xdut.xint1.xota_zerop) $&level_drive1" >> latch_levels.txt
echo "v(xdut.xint1.xota_zeron) $&level_drive1" >> latch_levels.txt
echo "v(xdut.xint2.xota.drivep) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint2.xota.driven) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint2.xota.zerop) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint2.xota.zeron) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint3.xota.drivep) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint3.xota.driven) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint3.xota.zerop) $&level_drive" >> latch_levels.txt
echo "v(xdut.xint3.xota.zeron) $&level_drive" >> latch_levels.txt

foreach rv 0 1
  alterparam rngv = $rv
  reset
  tran 0.1u 100u
  wrdata latch_rng{$rv}.dat v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn) v(xdut.xint1.xota_drivep) v(xdut.xint1.xota_driven) v(xdut.xint1.xota_zerop) v(xdut.xint1.xota_zeron) v(xdut.xint2.xota.drivep) v(xdut.xint2.xota.driven) v(xdut.xint2.xota.zerop) v(xdut.xint2.xota.zeron) v(xdut.xint3.xota.drivep) v(xdut.xint3.xota.driven) v(xdut.xint3.xota.zerop) v(xdut.xint3.xota.zeron)
end
.endc

.end
