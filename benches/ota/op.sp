* ota follower offset and supply current
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Ib vbs ibias 1u
Vin inp 0 0.9
Xdut vdd 0 inp out out ibias sb_ota
Cl out 0 5p
Rl out mid 100k
Vm mid 0 0.9

.control
op
let vos_uv = (v(out) - v(inp)) * 1e6
print vos_uv
* the bias current comes from its own source
let idd_ua = -i(Vdd) * 1e6
print idd_ua
.endc
.end
