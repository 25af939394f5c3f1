Vetleap recovery from the all-low state
* ----------------------------------------------------------------------------
* latch.sp              Recovery from every output held at vss
* ----------------------------------------------------------------------------

* Every integrator output at vss, with the drive nodes at vdd and every
* virtual ground at vss, is the state that a first stage with its pair cut
* off could hold. The run starts there with the supply, bias and vcm at
* their levels, and every output common mode must come back to vcm.

.include aaf_fixture.spice

vinp   srcp  0  {vcm_level}
vinn   srcn  0  {vcm_level}

* ---------------------------------------------------------------- all-low state
.ic v(xdut.y1p)=0 v(xdut.y1n)=0 v(xdut.y2p)=0 v(xdut.y2n)=0 v(outp)=0 v(outn)=0
.ic v(xdut.vg1p)=0 v(xdut.vg1m)=0 v(xdut.vg2p)=0 v(xdut.vg2m)=0 v(xdut.vg3p)=0 v(xdut.vg3m)=0
* INT1 is simulated as its extraction, whose inner nets .ic cannot reach,
* so its drive nodes start at 0 V with the rest of the filter.
.ic v(xdut.xint2.xota.drivep)={vdd} v(xdut.xint2.xota.driven)={vdd}
.ic v(xdut.xint3.xota.drivep)={vdd} v(xdut.xint3.xota.driven)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

foreach rv 0 1
  alterparam rngv = $rv
  reset
  tran 0.1u 100u uic
  wrdata latch_rng{$rv}.dat v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
end
.endc

.end
