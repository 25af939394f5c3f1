* ----------------------------------------------------------------------------
* aaf_int2.spice        Middle leapfrog integrator, lossless
* ----------------------------------------------------------------------------

* Ports as aaf_int1: the op-amp inputs and outputs are joined to the
* integrator's nets in aaf_top, so a bench can break the loops outside.

.subckt aaf_int2 vdd vss ib pd vcm rng vgp vgm ainp ainn oap oan outp outn

* ---------------------------------------------------------------- amplifier
xota   vdd vss ib pd vcm ainp ainn oap oan outp outn  aaf_ota

* ---------------------------------------------------------------- integrating banks
xcintp vdd vss rng outp vgm                 aaf_cint
xcintn vdd vss rng outn vgp                 aaf_cint

* ---------------------------------------------------------------- wire loads
cwvgp  vgp  vss  30f
cwvgm  vgm  vss  30f
cwoutp outp vss  60f
cwoutn outn vss  60f

.ends aaf_int2
