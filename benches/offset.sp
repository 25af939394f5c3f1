Vetleap differential output offset
* ----------------------------------------------------------------------------
* offset.sp             Untrimmed output offset and output common mode
* ----------------------------------------------------------------------------

.include aaf_fixture.spice
.include aaf_nodeset.spice

vinp   srcp  0  dc {vcm_level}
vinn   srcn  0  dc {vcm_level}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

* ---------------------------------------------------------------- 10 kHz range
* 600 us is twelve time constants of the slowest pole pair. The post script
* averages from 500 us.
alterparam rngv = 0
reset
tran 1u 600u
wrdata offset_rng0.dat v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)

* ---------------------------------------------------------------- 40 kHz range
* averaged from 150 us
alterparam rngv = 1
reset
tran 1u 200u
wrdata offset_rng1.dat v(vcm) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(outp) v(outn)
.endc

.end
