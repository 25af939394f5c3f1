* ----------------------------------------------------------------------------
* aaf_fixture.spice     Supplies, references and loads for filter benches
* ----------------------------------------------------------------------------

.include ../spice/aaf_top.spice

* ---------------------------------------------------------------- controls
* rngv 1 selects the 40 kHz range and pdv 1 powers down. The step sources
* add rngstep at trng and pdstep from tpd for wpd. vstart 0 ramps the supply and
* vcm up from zero over tramp.
.param rngv    = 1
.param pdv     = 0
.param rngstep = 0
.param pdstep  = 0
.param trng    = 1
.param tpd     = 1
.param wpd     = 1
.param vstart  = 1
.param tramp   = 1u

* ---------------------------------------------------------------- supplies and references
vsup   vdd   0      pwl(0 {vstart*vdd}   {tramp} {vdd})
vcmsrc vcms  0      pwl(0 {vstart*vdd/2} {tramp} {vdd/2})
rvcm   vcms  vcm    10k
iib    vdd   ibias  pwl(0 {vstart*2u}    {tramp} 2u)
rib    vdd   ibias  100meg

* ---------------------------------------------------------------- static pins
vrng   rngs  rngx   {rngv*vdd}
vrngx  rngx  0      pwl(0 0 {trng} 0 {trng+20n} {rngstep*vdd})
rrng   rngs  rng    1k
vpd    pds   pdx    {pdv*vdd}
vpdx   pdx   0      pwl(0 0 {tpd} 0 {tpd+20n} {pdstep*vdd} {tpd+wpd} {pdstep*vdd} {tpd+wpd+20n} 0)
rpd    pds   pd     1k

* ---------------------------------------------------------------- source and converter
rsp    srcp  inp    5k
rsn    srcn  inn    5k
clp    outp  0      4p
cln    outn  0      4p

* ---------------------------------------------------------------- filter
xdut   vdd 0 inp inn outp outn vcm ibias rng pd  aaf_top

* An operating point can settle with every output at vss, so each state
* starts from vcm.
.nodeset v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.vg1p)={vdd/2} v(xdut.vg1m)={vdd/2} v(xdut.vg2p)={vdd/2} v(xdut.vg2m)={vdd/2}
.nodeset v(xdut.vg3p)={vdd/2} v(xdut.vg3m)={vdd/2}
