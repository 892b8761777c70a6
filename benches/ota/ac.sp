* ota open loop, follower loop gain, rejection and a small follower step
* One instance serves every run. For the open loop, OUT is fed back to INN
* through 1 GOhm against 1 F, so the loop is closed below about 1e-10 Hz
* and open at every frequency read here. For the follower, the 1 GOhm is
* shorted and the 1 F opened, which closes the loop through the probe Vi
* (fb is its side towards INN) and Ii (into OUT): Middlebrook's voltage and
* current injections give the loop gain of the follower as it is used.
Vdd vdd 0 {vdd} ac 0
Vbs vbs 0 {vdd}
Ib vbs ibias 1u
Vcm cm 0 dc 0.9 ac 0 pwl(0 0.9 1u 0.9 1.01u 0.91)
Vd inp cm 0 ac 1
Vn cn cm 0 ac 0
Cs inn cn 1
Rs inn fb 1g
Vi fb out dc 0 ac 0
Ii 0 out dc 0 ac 0
Xdut vdd 0 inp inn out ibias sb_ota
Cl out 0 5p
Rl out mid 100k
Vm mid 0 0.9

.control
* supply current with the output at 0.9 V, the bias current excluded
op
let idd_ua = -i(Vdd) * 1e6
print idd_ua

* open loop from INP from 0.1 Hz, where the gain is within 0.01 dB of DC
ac dec 20 0.1 1e8
let loop_db = db(v(out))
let loop_deg = 180 * cph(v(out)) / pi
wrdata ac.txt loop_db loop_deg
let ad = mag(v(out)[0])
set ad = "$&ad"

* open loop from INN, with the output's sign turned
alter Vd ac = 0
alter Vn ac = 1
ac dec 20 0.1 1e8
let inn_db = db(-v(out))
let inn_deg = 180 * cph(-v(out)) / pi
wrdata inn.txt inn_db inn_deg

* common mode, both inputs together
alter Vn ac = 0
alter Vcm ac = 1
ac lin 1 0.1 0.1
let cmrr_db = 20 * log10($ad / mag(v(out)))
print cmrr_db

* positive supply
alter Vcm ac = 0
alter Vdd ac = 1
ac lin 1 0.1 0.1
let psrr_db = 20 * log10($ad / mag(v(out)))
print psrr_db
alter Vdd ac = 0

* follower: voltage injection, then current injection
alter Rs = 1m
alter Cs = 1e-18
alter Vi ac = 1
ac dec 20 0.1 1e8
let v_fb = v(fb)
let v_out = v(out)
alter Vi ac = 0
alter Ii ac = 1
ac dec 20 0.1 1e8
let i_fb = -i(Vi)
let v_fb = ac5.v_fb
let v_out = ac5.v_out
wrdata probe.txt v_fb v_out i_fb
alter Ii ac = 0

* follower, 10 mV step at 0.9 V with a 10 ns edge
tran 10n 6u
wrdata step.txt v(out) v(inp)
.endc
.end
