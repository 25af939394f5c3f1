* ----------------------------------------------------------------------------
* aaf_int2.spice        Middle leapfrog integrator, lossless
* ----------------------------------------------------------------------------

.subckt aaf_int2 vdd vss ib pd vcm rng vgp vgm outp outn

* ---------------------------------------------------------------- amplifier
* the CMFB senses the integrator outputs
xota   vdd vss ib pd vcm vgp vgm outp outn outp outn  aaf_ota

* ---------------------------------------------------------------- integrating banks
xcintp vdd vss rng outp vgm                 aaf_cint
xcintn vdd vss rng outn vgp                 aaf_cint

* ---------------------------------------------------------------- wire loads
cwvgp  vgp  vss  30f
cwvgm  vgm  vss  30f
cwoutp outp vss  60f
cwoutn outn vss  60f

.ends aaf_int2
