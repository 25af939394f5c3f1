* ----------------------------------------------------------------------------
* aaf_fixture.spice     Supplies, references and loads for filter benches
* ----------------------------------------------------------------------------

.include ../spice/aaf_top.spice

* ---------------------------------------------------------------- controls
* rngv 1 selects the 40 kHz range and pdv 1 powers down. The step sources
* add rngstep at trng and pdstep from tpd for wpd. vstart 0 ramps the supply,
* vcm and the pins up from zero over tramp. vcm_shift moves vcm and the
* source's common mode away from vdd/2.
.param rngv      = 1
.param pdv       = 0
.param rngstep   = 0
.param pdstep    = 0
.param trng      = 1
.param tpd       = 1
.param wpd       = 1
.param vstart    = 1
.param tramp     = 1u
.param vcm_shift = 0
.param vcm_level = {vdd/2 + vcm_shift}

* trim_code sets the five trim pins. An alterparam of trim_code followed by
* reset sets every bit.
.param trim_code = 13
.param trim_bit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param trim_bit3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit0 = {trim_code - 2*floor(trim_code/2)}

* ---------------------------------------------------------------- supplies and references
vsup   vdd   0      pwl(0 {vstart*vdd}       {tramp} {vdd})
vcmsrc vcms  0      pwl(0 {vstart*vcm_level} {tramp} {vcm_level})
rvcm   vcms  vcm    10k
iib    vdd   ibias  pwl(0 {vstart*2u}        {tramp} 2u)
rib    vdd   ibias  100meg

* ---------------------------------------------------------------- static pins
vrng   rngs  rngx   pwl(0 {vstart*rngv*vdd} {tramp} {rngv*vdd})
vrngx  rngx  0      pwl(0 0 {trng} 0 {trng+20n} {rngstep*vdd})
rrng   rngs  rng    1k
vpd    pds   pdx    pwl(0 {vstart*pdv*vdd}  {tramp} {pdv*vdd})
vpdx   pdx   0      pwl(0 0 {tpd} 0 {tpd+20n} {pdstep*vdd} {tpd+wpd} {pdstep*vdd} {tpd+wpd+20n} 0)
rpd    pds   pd     1k
vtrim4 trims4 0     pwl(0 {vstart*trim_bit4*vdd} {tramp} {trim_bit4*vdd})
vtrim3 trims3 0     pwl(0 {vstart*trim_bit3*vdd} {tramp} {trim_bit3*vdd})
vtrim2 trims2 0     pwl(0 {vstart*trim_bit2*vdd} {tramp} {trim_bit2*vdd})
vtrim1 trims1 0     pwl(0 {vstart*trim_bit1*vdd} {tramp} {trim_bit1*vdd})
vtrim0 trims0 0     pwl(0 {vstart*trim_bit0*vdd} {tramp} {trim_bit0*vdd})
rtrim4 trims4 trim4 1k
rtrim3 trims3 trim3 1k
rtrim2 trims2 trim2 1k
rtrim1 trims1 trim1 1k
rtrim0 trims0 trim0 1k

* ---------------------------------------------------------------- source and converter
rsp    srcp  inp    5k
rsn    srcn  inn    5k
clp    outp  0      4p
cln    outn  0      4p

* ---------------------------------------------------------------- filter
xdut   vdd 0 inp inn outp outn vcm ibias rng pd trim4 trim3 trim2 trim1 trim0  aaf_top

