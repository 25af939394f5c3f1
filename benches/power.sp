Vetleap idle supply power in both ranges
* ----------------------------------------------------------------------------
* power.sp              Supply power with the bias current, idle
* ----------------------------------------------------------------------------

* The bias current and its 100 MOhm shunt hang from vdd, so the supply
* current of vsup already holds them.

.include aaf_fixture.spice

vinp   srcp  0  dc {vdd/2}
vinn   srcn  0  dc {vdd/2}

.control
set num_threads=1

* ---------------------------------------------------------------- 10 kHz range
alterparam rngv = 0
reset
tran 1u 200u
meas tran supply_10k avg i(vsup) from=100u to=200u
let power_10k_uw = -1e6 * supply_10k * v(vdd)[0]
echo "power_10k_uw = $&power_10k_uw"

* ---------------------------------------------------------------- 40 kHz range
alterparam rngv = 1
reset
tran 1u 200u
meas tran supply_40k avg i(vsup) from=100u to=200u
let power_40k_uw = -1e6 * supply_40k * v(vdd)[0]
echo "power_40k_uw = $&power_40k_uw"
.endc

.end
