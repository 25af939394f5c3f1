* ----------------------------------------------------------------------------
* aaf_top.spice         Vetleap leapfrog filter, top level
* ----------------------------------------------------------------------------

* A p-side signal into vgp adds to the integrator's output, one into vgm
* subtracts, so every minus sign of the state equations is a crossed pair.
* Every summing resistor has its trim segments at its virtual-ground end.

.include aaf_int1.spice
.include aaf_int2.spice
.include aaf_int3.spice
.include aaf_passives.spice

.subckt aaf_top vdd vss inp inn outp outn vcm ibias rng pd trim4 trim3 trim2 trim1 trim0

* ---------------------------------------------------------------- bias tree
xbias  vdd vss ibias pd ib1 ib2 ib3                                      aaf_bias

* ---------------------------------------------------------------- trim bus
* One driver feeds the gates of every resistor. Bit k = 0 bypasses segment k.
xtrim  vdd vss trim4 trim3 trim2 trim1 trim0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_trimdrv

* ---------------------------------------------------------------- integrators
* op-amp pins joined to the integrator nets
xint1  vdd vss ib1 pd vcm rng vg1p vg1m vg1p vg1m y1p  y1n  y1p  y1n  outp outn  aaf_int1
xint2  vdd vss ib2 pd vcm rng vg2p vg2m vg2p vg2m y2p  y2n  y2p  y2n             aaf_int2
xint3  vdd vss ib3 pd vcm rng vg3p vg3m vg3p vg3m outp outn outp outn y1p  y1n   aaf_int3

* ---------------------------------------------------------------- INT1 inputs
* plus vin, minus y1, minus y2
xrinp  inp  vg1p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_rin
xrinn  inn  vg1m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_rin
xr11p  y1p  vg1m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r11
xr11n  y1n  vg1p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r11
xr12p  y2p  vg1m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r12
xr12n  y2n  vg1p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r12

* ---------------------------------------------------------------- INT2 inputs
* plus y1, minus y3
xr21p  y1p  vg2p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r21
xr21n  y1n  vg2m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r21
xr23p  outp vg2m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r23
xr23n  outn vg2p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r23

* ---------------------------------------------------------------- INT3 inputs
* plus y2, minus y3
xr32p  y2p  vg3p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r32
xr32n  y2n  vg3m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r32
xr33p  outp vg3m vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r33
xr33n  outn vg3p vdd vss t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0  aaf_r33

* ---------------------------------------------------------------- wire loads
cwinp  inp  vss  20f
cwinn  inn  vss  20f

.ends aaf_top
