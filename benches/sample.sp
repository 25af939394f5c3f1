Vetleap recovery from the converter's sampling network
* ----------------------------------------------------------------------------
* sample.sp             Output recovery when the sampling capacitors return
* ----------------------------------------------------------------------------

* The converter's sampling network is the whole 4 pF load of each output, so
* this deck writes its own supplies and pins in place of the filter fixture,
* which would leave its permanent 4 pF in parallel.

.include ../spice/aaf_top.spice
.option reltol=1e-4

* ---------------------------------------------------------------- controls
* toggle 0 holds the sampling switches closed for the reference run. The post
* script holds the same period and acquisition window.
.param rngv     = 1
.param vdiff    = 0.5
.param toggle   = 1
.param period   = 5u
.param acquire  = 1.25u
.param clearing = 500n
.param gap      = 100n
.param edge     = 2n

* ---------------------------------------------------------------- supplies and references
vsup   vdd   0      {vdd}
vcmsrc vcms  0      {vdd/2}
rvcm   vcms  vcm    10k
iib    vdd   ibias  2u
rib    vdd   ibias  100meg

* ---------------------------------------------------------------- static pins
vrng   rngs  0      {rngv*vdd}
rrng   rngs  rng    1k
vpd    pds   0      0
rpd    pds   pd     1k

* nominal trim code 13
vtrim4 trims4 0     0
vtrim3 trims3 0     {vdd}
vtrim2 trims2 0     {vdd}
vtrim1 trims1 0     0
vtrim0 trims0 0     {vdd}
rtrim4 trims4 trim4 1k
rtrim3 trims3 trim3 1k
rtrim2 trims2 trim2 1k
rtrim1 trims1 trim1 1k
rtrim0 trims0 trim0 1k

* ---------------------------------------------------------------- source
vinp   srcp  0      {vdd/2+vdiff/2}
vinn   srcn  0      {vdd/2-vdiff/2}
rsp    srcp  inp    5k
rsn    srcn  inn    5k

* ---------------------------------------------------------------- filter
xdut   vdd 0 inp inn outp outn vcm ibias rng pd trim4 trim3 trim2 trim1 trim0  aaf_top

* An operating point can settle with every output at vss, so each state
* starts from vcm.
.nodeset v(xdut.y1p)={vdd/2} v(xdut.y1n)={vdd/2} v(xdut.y2p)={vdd/2} v(xdut.y2n)={vdd/2}
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}
.nodeset v(xdut.vg1p)={vdd/2} v(xdut.vg1m)={vdd/2} v(xdut.vg2p)={vdd/2} v(xdut.vg2m)={vdd/2}
.nodeset v(xdut.vg3p)={vdd/2} v(xdut.vg3m)={vdd/2}

* ---------------------------------------------------------------- converter's sampling network
* Low-threshold gates, because a pfet_01v8 and nfet_01v8 pair near vcm is
* tens of kOhm at slow_cold. Its slow tracking would soften the step that
* this bench is meant to apply.
.subckt sampler out top vdd common sample sample_bar clear clear_bar
xpassn  top  sample      out     0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 ad=2.9  as=2.9  pd=20.58 ps=20.58
xpassp  top  sample_bar  out     vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 ad=5.8  as=5.8  pd=40.58 ps=40.58
xclearn top  clear       common  0    sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2  ad=0.58 as=0.58 pd=4.58  ps=4.58
xclearp top  clear_bar   common  vdd  sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4  ad=1.16 as=1.16 pd=8.58  ps=8.58
chold   top  0           4p
.ends sampler

* The converter clears to a vdd/2 of its own. Clearing through the filter's
* vcm pin would pass the converter's charge through the 10 kOhm feed.
vcommon  common  0    {vdd/2}
xsamplep outp    topp vdd common sample sample_bar clear clear_bar  sampler
xsamplen outn    topn vdd common sample sample_bar clear clear_bar  sampler

* ---------------------------------------------------------------- converter clocks
* Sampling from the start of each period for the acquisition window, then
* converting. The capacitors are cleared to vcm late in the conversion and
* released a gap before they reconnect.
vsample  sample      0  pulse({vdd} {vdd*(1-toggle)} {acquire} {edge} {edge} {period-acquire-edge} {period})
vsampleb sample_bar  0  pulse(0 {vdd*toggle} {acquire} {edge} {edge} {period-acquire-edge} {period})
vclear   clear       0  pulse(0 {vdd*toggle} {period-gap-clearing-edge} {edge} {edge} {clearing} {period})
vclearb  clear_bar   0  pulse({vdd} {vdd*(1-toggle)} {period-gap-clearing-edge} {edge} {edge} {clearing} {period})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)

* ---------------------------------------------------------------- both ranges
* One polarity is enough, because the mirror image of this differential input
* swaps the two outputs. Six samples span the largest excursion of the slow
* residue that the samples leave in the 10 kHz range. The reference run keeps
* the capacitors connected, and its output is flat, so it takes longer steps.
* Steps of 5 ns hold the recovery time within a few ns of a 2 ns run.
foreach rv 0 1
  alterparam rngv = $rv
  alterparam toggle = 1
  reset
  tran 5n 31.5u 0 5n
  let vout = v(outp) - v(outn)
  wrdata sample_rng{$rv}.dat vout

  alterparam toggle = 0
  reset
  tran 5n 31.5u 0 50n
  let vout = v(outp) - v(outn)
  wrdata sample_rng{$rv}_reference.dat vout
end
.endc

.end
