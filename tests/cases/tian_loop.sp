Ideal loop with known return ratio for the Tian injection test
* ----------------------------------------------------------------------------
* tian_loop.sp          Two-pole loop, loaded on both sides of the break
* ----------------------------------------------------------------------------

* Forward path from the amplifier input y: inverter, pole at 100 Hz, gain
* 1000, then 2 kOhm into 10 nF at the network node x. The amplifier input
* is loaded by 5 kOhm and 20 nF, so a single voltage injection would be off.
einv   e   0   y  0  -1
rpole  e   f   1k
cpole  f   0   1.59u
egain  g   0   f  0  1000
rout   g   x   2k
cout   x   0   10n
rload  y   0   5k
cload  y   0   20n

* ---------------------------------------------------------------- break
vinj   y   x   dc 0 ac 0
iinj   y   0   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vinj acmag=1
ac dec 20 10 10meg
let b1 = i(vinj)
let d1 = v(y)
wrdata tian_v.dat b1 d1
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 10 10meg
let a1 = i(vinj)
let c1 = v(y)
wrdata tian_i.dat a1 c1
.endc

.end
