* ----------------------------------------------------------------------------
* aaf_int3.spice        Output leapfrog integrator with y1 coupling bank
* ----------------------------------------------------------------------------

* A p-side node onto vgp enters with a positive sign, so the coupling bank
* takes cpp onto vgp like any straight input at the top level. Ports as
* aaf_int1.

.subckt aaf_int3 vdd vss ib pd vcm rng vgp vgm ainp ainn oap oan outp outn cpp cpn

* ---------------------------------------------------------------- amplifier
xota   vdd vss ib pd vcm ainp ainn oap oan outp outn  aaf_ota

* ---------------------------------------------------------------- integrating banks
xcintp vdd vss rng outp vgm                 aaf_cint
xcintn vdd vss rng outn vgp                 aaf_cint

* ---------------------------------------------------------------- coupling banks
xccp   vdd vss rng cpp  vgp                 aaf_cc31
xccn   vdd vss rng cpn  vgm                 aaf_cc31

* ---------------------------------------------------------------- wire loads
cwvgp  vgp  vss  30f
cwvgm  vgm  vss  30f
cwoutp outp vss  80f
cwoutn outn vss  80f

.ends aaf_int3
