Vetleap range change under a tone
* ----------------------------------------------------------------------------
* range.sp              Settling of the whole filter after a range change
* ----------------------------------------------------------------------------

.include aaf_fixture.spice

* ---------------------------------------------------------------- source
* atone is the tone's amplitude per side
.param vdiff = 0
.param atone = 0
.param ftone = 1k
vinp   srcp  tonep  pwl(0 {vstart*(vcm_level+vdiff/2)} {tramp} {vcm_level+vdiff/2})
vinn   srcn  tonen  pwl(0 {vstart*(vcm_level-vdiff/2)} {tramp} {vcm_level-vdiff/2})
vtonep tonep 0      sin(0 {atone}  {ftone})
vtonen tonen 0      sin(0 {-atone} {ftone})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(rng) v(outp) v(outn)

* ---------------------------------------------------------------- range change under a tone
* 1 kHz at 1 Vpp differential. rng falls at 1.25 ms, on a peak of the tone,
* because that phase settles slowest after a change to the 10 kHz range
* (309 us against 199 us at a zero crossing, derivation at nominal RC). The
* reference run stays in the 10 kHz range throughout.
alterparam vdiff = 0
alterparam pdv = 0
alterparam pdstep = 0
alterparam atone = 0.25
alterparam rngv = 0
reset
tran 0.5u 1.85m
let vout = v(outp) - v(outn)
wrdata range_reference.dat vout v(rng) v(vdd)
alterparam rngv = 1
alterparam rngstep = -1
alterparam trng = 1.25m
reset
tran 0.5u 1.85m
let vout = v(outp) - v(outn)
wrdata range.dat vout v(rng) v(vdd)

* ---------------------------------------------------------------- range change up under a tone
* rng rises at 500 us, on a zero crossing of the tone, which is the slowest
* phase in this direction. By then the start of the tone in the 10 kHz
* range has died away to about 0.05 mV at the slowest RC, and the 40 kHz
* settling ends well within the 200 us left. The range-down run above is
* still in the 40 kHz range over these 700 us and serves as the reference,
* which the post script checks on its rng.
alterparam rngv = 0
alterparam rngstep = 1
alterparam trng = 500u
reset
tran 0.5u 700u
let vout = v(outp) - v(outn)
wrdata range_up.dat vout v(rng) v(vdd)

* ---------------------------------------------------------------- worst tones
* The derivation searches the tone's frequency and phase for the slowest
* settling after each range change. Each rng edge falls on the derivation's
* worst phase in the tone's fourth period, when the start of the tone no
* longer matters, and each case has its own reference run, held in the range
* that it enters. The tones scale with the RC product, so two sets are run
* at every corner.
*
* On the transistors the worst phase lies about 90 deg from the derivation's
* and settles up to 23 us later, so a second run of each tone moves the edge
* a quarter period, earlier when rng falls and later when it rises. The post
* script splits the error into its cosine and sine parts from the two runs
* and takes the worst phase.
*
* The table gives each tone, the sine phase at the edge and its RC product.
*
*   direction   tone/Hz   phase/deg   edge/us   quadrature/us   RC
*   falling      7847      52.9       401.04    369.18          fast_hot_rc_slow (1.37)
*   rising       8810      53.8       357.49    385.87          fast_hot_rc_slow (1.37)
*   falling     10750      52.9       292.74    269.48          nominal
*   rising      12069      53.8       260.96    281.67          nominal

* ---------------------------------------------------------------- falling, slow RC
alterparam ftone = 7847
alterparam rngv = 0
alterparam rngstep = 0
reset
tran 0.5u 1m
let vout = v(outp) - v(outn)
wrdata range_tone_rc_slow_reference.dat vout v(rng) v(vdd)
alterparam rngv = 1
alterparam rngstep = -1
alterparam trng = 401.04u
reset
tran 0.5u 1m
let vout = v(outp) - v(outn)
wrdata range_tone_rc_slow.dat vout v(rng) v(vdd)
alterparam trng = 369.18u
reset
tran 0.5u 1m
let vout = v(outp) - v(outn)
wrdata range_tone_rc_slow_quadrature.dat vout v(rng) v(vdd)

* ---------------------------------------------------------------- rising, slow RC
alterparam ftone = 8810
alterparam rngv = 1
alterparam rngstep = 0
reset
tran 0.5u 560u
let vout = v(outp) - v(outn)
wrdata range_up_tone_rc_slow_reference.dat vout v(rng) v(vdd)
alterparam rngv = 0
alterparam rngstep = 1
alterparam trng = 357.49u
reset
tran 0.5u 560u
let vout = v(outp) - v(outn)
wrdata range_up_tone_rc_slow.dat vout v(rng) v(vdd)
alterparam trng = 385.87u
reset
tran 0.5u 560u
let vout = v(outp) - v(outn)
wrdata range_up_tone_rc_slow_quadrature.dat vout v(rng) v(vdd)

* ---------------------------------------------------------------- falling, nominal RC
alterparam ftone = 10750
alterparam rngv = 0
alterparam rngstep = 0
reset
tran 0.5u 900u
let vout = v(outp) - v(outn)
wrdata range_tone_rc_nominal_reference.dat vout v(rng) v(vdd)
alterparam rngv = 1
alterparam rngstep = -1
alterparam trng = 292.74u
reset
tran 0.5u 900u
let vout = v(outp) - v(outn)
wrdata range_tone_rc_nominal.dat vout v(rng) v(vdd)
alterparam trng = 269.48u
reset
tran 0.5u 900u
let vout = v(outp) - v(outn)
wrdata range_tone_rc_nominal_quadrature.dat vout v(rng) v(vdd)

* ---------------------------------------------------------------- rising, nominal RC
alterparam ftone = 12069
alterparam rngv = 1
alterparam rngstep = 0
reset
tran 0.5u 470u
let vout = v(outp) - v(outn)
wrdata range_up_tone_rc_nominal_reference.dat vout v(rng) v(vdd)
alterparam rngv = 0
alterparam rngstep = 1
alterparam trng = 260.96u
reset
tran 0.5u 470u
let vout = v(outp) - v(outn)
wrdata range_up_tone_rc_nominal.dat vout v(rng) v(vdd)
alterparam trng = 281.67u
reset
tran 0.5u 470u
let vout = v(outp) - v(outn)
wrdata range_up_tone_rc_nominal_quadrature.dat vout v(rng) v(vdd)
.endc

.end
