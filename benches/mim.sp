* MIM ratio: charge into each held top plate for a step on its own bottom plate

* Every top plate is held at vdd/2 through its own 0 V sense source, and
* each bottom plate steps by vdd in its own time slot, so a top plate's
* charge comes only from its own capacitor and its own wiring.
.param vtop={vdd/2} tr=1n

Vmid mid 0 {vtop}

* 4 + 4 units
X1 t1a b1a t2a b2a 0 sb_mim_8x8_4_4
Vt1a mid t1a 0
Vt2a mid t2a 0
Vb1a b1a 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2a b2a 0 pwl(0 0 11n 0 {11n + tr} {vdd})

* 40 + 40 units, the Miller pair
X2 t1b b1b t2b b2b 0 sb_mim_8x8_40_40
Vt1b mid t1b 0
Vt2b mid t2b 0
Vb1b b1b 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2b b2b 0 pwl(0 0 11n 0 {11n + tr} {vdd})

* 64 + 2 units on each side, input and feedback of the chopper amplifier
X3 t1c b1c t2c b2c t3c b3c t4c b4c 0 sb_mim_8x8_64_2_64_2
Vt1c mid t1c 0
Vt2c mid t2c 0
Vt3c mid t3c 0
Vt4c mid t4c 0
Vb1c b1c 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2c b2c 0 pwl(0 0 11n 0 {11n + tr} {vdd})
Vb3c b3c 0 pwl(0 0 21n 0 {21n + tr} {vdd})
Vb4c b4c 0 pwl(0 0 31n 0 {31n + tr} {vdd})

* 6 + 7 units, with two spare places
X4 t1d b1d t2d b2d 0 sb_mim_8x8_6_7
Vt1d mid t1d 0
Vt2d mid t2d 0
Vb1d b1d 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2d b2d 0 pwl(0 0 11n 0 {11n + tr} {vdd})

* 3 + 4 units, the OTA's first Miller capacitor
X5 t1e b1e t2e b2e 0 sb_mim_8x8_3_4
Vt1e mid t1e 0
Vt2e mid t2e 0
Vb1e b1e 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2e b2e 0 pwl(0 0 11n 0 {11n + tr} {vdd})

* 2 + 4 units, the OTA's second Miller capacitor
X6 t1f b1f t2f b2f 0 sb_mim_8x8_2_4
Vt1f mid t1f 0
Vt2f mid t2f 0
Vb1f b1f 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2f b2f 0 pwl(0 0 11n 0 {11n + tr} {vdd})

* 2 + 3 units of 7.5 by 7.5 um, the resized OTA's Miller capacitor
X7 t1g b1g t2g b2g 0 sb_mim_7p5x7p5_2_3
Vt1g mid t1g 0
Vt2g mid t2g 0
Vb1g b1g 0 pwl(0 0 1n 0 {1n + tr} {vdd})
Vb2g b2g 0 pwl(0 0 11n 0 {11n + tr} {vdd})

.control
* steps of 10 ps or more let the integrated charge drift by 0.01 %
tran 2p 40n 0 2p
meas tran q1a integ i(Vt1a) from=0.5n to=5n
meas tran q2a integ i(Vt2a) from=10.5n to=15n
meas tran q1b integ i(Vt1b) from=0.5n to=5n
meas tran q2b integ i(Vt2b) from=10.5n to=15n
meas tran q1c integ i(Vt1c) from=0.5n to=5n
meas tran q2c integ i(Vt2c) from=10.5n to=15n
meas tran q3c integ i(Vt3c) from=20.5n to=25n
meas tran q4c integ i(Vt4c) from=30.5n to=35n
meas tran q1d integ i(Vt1d) from=0.5n to=5n
meas tran q2d integ i(Vt2d) from=10.5n to=15n
meas tran q1e integ i(Vt1e) from=0.5n to=5n
meas tran q2e integ i(Vt2e) from=10.5n to=15n
meas tran q1f integ i(Vt1f) from=0.5n to=5n
meas tran q2f integ i(Vt2f) from=10.5n to=15n
meas tran q1g integ i(Vt1g) from=0.5n to=5n
meas tran q2g integ i(Vt2g) from=10.5n to=15n

* error of the charge ratio against the drawn unit ratio
let ratio_err_pct = ((q1a / q2a) / (4 / 4) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q1b / q2b) / (40 / 40) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q1c / q2c) / (64 / 2) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q3c / q4c) / (64 / 2) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q1d / q2d) / (6 / 7) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q1e / q2e) / (3 / 4) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q1f / q2f) / (2 / 4) - 1) * 100
print ratio_err_pct
let ratio_err_pct = ((q1g / q2g) / (2 / 3) - 1) * 100
print ratio_err_pct
.endc
.end
