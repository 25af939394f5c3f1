Vetleap differential response in both ranges
* ----------------------------------------------------------------------------
* ac.sp                 Differential response, ripple and attenuation
* ----------------------------------------------------------------------------

.include aaf_fixture.spice
.include aaf_nodeset.spice

vinp   srcp  0  dc {vcm_level} ac 0.5
vinn   srcn  0  dc {vcm_level} ac 0.5 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rng 0 is the 10 kHz range, rng 1 the 40 kHz range. The post script fails
* the run unless every output sits within 20 mV of vcm at the operating point.
foreach rv 0 1
  set range = _10k
  if $rv > 0
    set range = _40k
  end
  alterparam rngv = $rv
  reset
  op
  let op_vcm = v(vcm)
  let op_y1p = v(xdut.y1p)
  let op_y1n = v(xdut.y1n)
  let op_y2p = v(xdut.y2p)
  let op_y2n = v(xdut.y2n)
  let op_y3p = v(outp)
  let op_y3n = v(outn)
  wrdata ac_rng{$rv}_op.dat op_vcm op_y1p op_y1n op_y2p op_y2n op_y3p op_y3n

  ac dec 100 10 2meg
  let gain = db(v(outp) - v(outn))
  wrdata ac{$range}.dat gain
end
.endc

.end
