Vetleap differential output offset
* ----------------------------------------------------------------------------
* offset.sp             Untrimmed output offset, worse range
* ----------------------------------------------------------------------------

.include aaf_fixture.spice

vinp   srcp  0  dc {vdd/2}
vinn   srcn  0  dc {vdd/2}

.control
set num_threads=1

* ---------------------------------------------------------------- 10 kHz range
* 600 us is twelve time constants of the slowest pole pair
alterparam rngv = 0
reset
tran 1u 600u
let vout = v(outp) - v(outn)
meas tran offset_10k avg vout from=500u to=600u
let offset_10k_mv = 1000 * abs(offset_10k)
echo "offset_10k_mv = $&offset_10k_mv"

* ---------------------------------------------------------------- 40 kHz range
alterparam rngv = 1
reset
tran 1u 200u
let vout = v(outp) - v(outn)
meas tran offset_40k avg vout from=150u to=200u
let offset_40k_mv = 1000 * abs(offset_40k)
echo "offset_40k_mv = $&offset_40k_mv"

* ---------------------------------------------------------------- worse range
let both = vector(2)
let both[0] = tran1.offset_10k_mv
let both[1] = offset_40k_mv
let offset_mv = vecmax(both)
echo "offset_mv = $&offset_mv"
.endc

.end
