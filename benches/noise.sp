Vetleap output noise in both ranges
* ----------------------------------------------------------------------------
* noise.sp              Output noise from 10 Hz to 40 kHz
* ----------------------------------------------------------------------------

.include aaf_fixture.spice
.include aaf_nodeset.spice

vinp   srcp  0  dc {vcm_level} ac 1
vinn   srcn  0  dc {vcm_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* rng 0 is the 10 kHz range, rng 1 the 40 kHz range. The post script fails
* the run unless every output sits within 20 mV of vcm at the operating point.
foreach rv 0 1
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
  wrdata noise_rng{$rv}_op.dat op_vcm op_y1p op_y1n op_y2p op_y2n op_y3p op_y3n

  noise v(outp,outn) vinp dec 20 10 40k
  let output_total = onoise_total
  wrdata noise_rng{$rv}.dat output_total

  * The density sits in the plot made just before the totals. Its name moves
  * on with every noise run, so it is reached with setplot previous.
  setplot previous
  wrdata noise_density_rng{$rv}.dat onoise_spectrum
end
.endc

.end
