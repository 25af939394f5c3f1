Vetleap passband and stopband tones in both ranges
* ----------------------------------------------------------------------------
* tran.sp               1 kHz and five-edge tones through the filter
* ----------------------------------------------------------------------------

.include aaf_fixture.spice
.include aaf_nodeset.spice
.option reltol=1e-4

* ---------------------------------------------------------------- two tones
* 0.25 V differential amplitude each, the stop tone at five nominal edges
.param fstop = 200k
vinp1  srcp  midp  sin(0  0.125 1k)
vinp2  midp  0     sin({vdd/2+vcm_shift}  0.125 {fstop})
vinn1  srcn  midn  sin(0 -0.125 1k)
vinn2  midn  0     sin({vdd/2+vcm_shift} -0.125 {fstop})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(srcp) v(srcn) v(outp) v(outn)

* ---------------------------------------------------------------- 10 kHz range
alterparam rngv = 0
alterparam fstop = 50k
reset
tran 0.2u 2.5m 0 0.2u
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata tran_10k.dat vin vout

* ---------------------------------------------------------------- 40 kHz range
alterparam rngv = 1
alterparam fstop = 200k
reset
tran 0.1u 2.5m 0 0.1u
let vin = v(srcp) - v(srcn)
let vout = v(outp) - v(outn)
wrdata tran_40k.dat vin vout
.endc

.end
