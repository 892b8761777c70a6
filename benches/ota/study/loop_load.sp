* ota follower loop gain against the load capacitance
* The follower's loop is broken between OUT and INN by Middlebrook's probe,
* Vi in series (fb is its side towards INN) and Ii into OUT, as in the ac
* bench. The load capacitance is the parameter cload; 100 kOhm to 0.9 V
* stays.
.param cload = 5p
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Ib vbs ibias 1u
Vin inp 0 0.9
Vi inn out dc 0 ac 0
Ii 0 out dc 0 ac 0
Xdut vdd 0 inp inn out ibias sb_ota
Cl out 0 {cload}
Rl out mid 100k
Vm mid 0 0.9

.control
alter Vi ac = 1
ac dec 20 0.1 1e8
let v_fb = v(inn)
let v_out = v(out)
alter Vi ac = 0
alter Ii ac = 1
ac dec 20 0.1 1e8
let i_fb = -i(Vi)
let v_fb = ac1.v_fb
let v_out = ac1.v_out
wrdata probe.txt v_fb v_out i_fb
.endc
.end
