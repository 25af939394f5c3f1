* ----------------------------------------------------------------------------
* aaf_int1.spice        First leapfrog integrator with y3 coupling bank
* ----------------------------------------------------------------------------

* A p-side node onto vgp enters with a positive sign, so the coupling bank
* takes cpp onto vgp like any straight input at the top level.

.subckt aaf_int1 vdd vss ib pd vcm rng vgp vgm outp outn cpp cpn

* ---------------------------------------------------------------- amplifier
* the CMFB senses the integrator outputs
xota   vdd vss ib pd vcm vgp vgm outp outn outp outn  aaf_ota

* ---------------------------------------------------------------- integrating banks
xcintp vdd vss rng outp vgm                 aaf_cint
xcintn vdd vss rng outn vgp                 aaf_cint

* ---------------------------------------------------------------- coupling banks
xccp   vdd vss rng cpp  vgp                 aaf_cc13
xccn   vdd vss rng cpn  vgm                 aaf_cc13

* ---------------------------------------------------------------- wire loads
cwvgp  vgp  vss  30f
cwvgm  vgm  vss  30f
cwoutp outp vss  60f
cwoutn outn vss  60f

.ends aaf_int1
