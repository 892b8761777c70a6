* ota open loop, common-mode and supply rejection
* The output is fed back to INN through 1 GOhm against 1 F, so the loop is
* closed below about 1e-10 Hz and open at every frequency read here.
Vdd vdd 0 {vdd} ac 0
Vbs vbs 0 {vdd}
Ib vbs ibias 1u
Vcm cm 0 0.9 ac 0
Vd inp cm 0 ac 1
Rs out inn 1g
Cs inn cm 1
Xdut vdd 0 inp inn out ibias sb_ota
Cl out 0 5p
Rl out mid 100k
Vm mid 0 0.9

.control
* open loop from 0.1 Hz, where the gain is within 0.01 dB of DC
ac dec 20 0.1 1e8
let loop_db = db(v(out))
let loop_deg = 180 * cph(v(out)) / pi
wrdata ac.txt loop_db loop_deg
let ad = mag(v(out)[0])
set ad = "$&ad"

* common mode, both inputs together
alter Vd ac = 0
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
.endc
.end
