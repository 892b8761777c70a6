* ota common-mode rejection against the input common mode
* The open-loop bench of the specification, its common mode stepped from
* 0.6 to 1.2 V; each step reads the differential and the common-mode gain
* at 0.1 Hz.
Vdd vdd 0 {vdd}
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
foreach level 0.6 0.7 0.8 0.9 1.0 1.1 1.2
  alter Vcm dc = $level
  alter Vd ac = 1
  alter Vcm ac = 0
  ac lin 1 0.1 0.1
  let ad = mag(v(out))
  set ad = "$&ad"
  alter Vd ac = 0
  alter Vcm ac = 1
  ac lin 1 0.1 0.1
  let cmrr_db = 20 * log10($ad / mag(v(out)))
  echo "cm_v = $level"
  print cmrr_db
end
.endc
.end
