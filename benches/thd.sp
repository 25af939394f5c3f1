Vetleap distortion at 1 kHz in the 40 kHz range
* ----------------------------------------------------------------------------
* thd.sp                THD for a 1 kHz, 1 Vpp differential tone
* ----------------------------------------------------------------------------

.include aaf_fixture.spice
.include aaf_nodeset.spice
.option reltol=1e-4

vinp   srcp  0  sin({vcm_level}  0.25 1k)
vinn   srcn  0  sin({vcm_level} -0.25 1k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* ---------------------------------------------------------------- 40 kHz range
* 0.5 ms of settling, then two whole periods for the spectrum
alterparam rngv = 1
reset
tran 0.5u 2.5m 0 0.5u
let vout = v(outp) - v(outn)
wrdata thd.dat vout
.endc

.end
