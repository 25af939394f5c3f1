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

* rng 0 is the 10 kHz range, rng 1 the 40 kHz range
foreach rv 0 1
  set range = _10k
  if $rv > 0
    set range = _40k
  end
  alterparam rngv = $rv
  reset
  op
  * Outputs within 20 mV of vcm, so not the state latched at vss
  let op_dev = vector(6)
  let op_dev[0] = abs(v(xdut.y1p) - v(vcm))
  let op_dev[1] = abs(v(xdut.y1n) - v(vcm))
  let op_dev[2] = abs(v(xdut.y2p) - v(vcm))
  let op_dev[3] = abs(v(xdut.y2n) - v(vcm))
  let op_dev[4] = abs(v(outp) - v(vcm))
  let op_dev[5] = abs(v(outn) - v(vcm))
  let op_worst_mv = 1000 * vecmax(op_dev)
  echo "op_dev{$range}_mv = $&op_worst_mv"
  if op_worst_mv > 20
    echo "Error: an integrator output sits $&op_worst_mv mV away from vcm"
  end

  ac dec 100 10 2meg
  let gain = db(v(outp) - v(outn))
  wrdata ac{$range}.dat gain
end
.endc

.end
