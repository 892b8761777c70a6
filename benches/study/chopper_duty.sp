* chopper demodulating a 1 mV offset: whole-period mean against CLK duty

.param duty=0.5 tper=10u tdead=20n tedge=1n vos=1m
.param thigh1={duty * tper - 2 * tdead - tedge}
.param thigh2={(1 - duty) * tper - 2 * tdead - tedge}

Vdd vdd 0 {vdd}
Vss vss 0 0

* the offset as a differential input at 0.9 V
Vip ip 0 {0.9 + vos / 2}
Vin in 0 {0.9 - vos / 2}

* two phases with dead time, and their complements
Vph1 ph1 0 pulse(0 {vdd} {tdead} {tedge} {tedge} {thigh1} {tper})
Vph1b ph1b 0 pulse({vdd} 0 {tdead} {tedge} {tedge} {thigh1} {tper})
Vph2 ph2 0 pulse(0 {vdd} {duty * tper + tdead} {tedge} {tedge} {thigh2} {tper})
Vph2b ph2b 0 pulse({vdd} 0 {duty * tper + tdead} {tedge} {tedge} {thigh2} {tper})

X1 ip in op on ph1 ph1b ph2 ph2b vdd vss sb_chopper_wn3p67_wp7p335_l0p35

* light load to the common mode
Vcm cm 0 0.9
Rop op cm 10meg
Ron on cm 10meg
Cop op 0 1p
Con on 0 1p

.control
tran 2n 100u
let vout = v(op) - v(on)
wrdata chopper_duty.txt vout
.endc
.end
