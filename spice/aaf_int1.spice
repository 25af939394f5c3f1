* ----------------------------------------------------------------------------
* aaf_int1.spice        First leapfrog integrator with y3 coupling bank
* ----------------------------------------------------------------------------

* A p-side node onto vgp enters with a positive sign, so the coupling bank
* takes cpp onto vgp like any straight input at the top level.
*
* The op-amp inputs (ainp, ainn) and outputs (oap, oan) are ports of their
* own, which aaf_top joins to vgp, vgm, outp and outn. A bench breaks the
* loops there, outside the cell, so that it runs the drawn INT1 in place.
* The CMFB senses outp and outn, on the far side of that break. INT1 is
* drawn, so it carries no estimated wire loads: its extraction holds them.

.subckt aaf_int1 vdd vss ib pd vcm rng vgp vgm ainp ainn oap oan outp outn cpp cpn

* ---------------------------------------------------------------- amplifier
xota   vdd vss ib pd vcm ainp ainn oap oan outp outn  aaf_ota

* ---------------------------------------------------------------- integrating banks
xcintp vdd vss rng outp vgm                 aaf_cint
xcintn vdd vss rng outn vgp                 aaf_cint

* ---------------------------------------------------------------- coupling banks
xccp   vdd vss rng cpp  vgp                 aaf_cc13
xccn   vdd vss rng cpn  vgm                 aaf_cc13

.ends aaf_int1
