* ota follower over the whole input range, with the input pairs' currents
* The input ramps from 0 V to VDD in 400 us. One finger of each input pair
* is probed; the follower holds both sides of a pair alike.
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Ib vbs ibias 1u
Vin inp 0 pwl(0 0 10u 0 410u {vdd})
Xdut vdd 0 inp out out ibias sb_ota
Cl out 0 5p
Rl out mid 100k
Vm mid 0 0.9

.control
save v(out) v(inp) @m.xdut.xn_pair.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xp_pair.xm3.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 410u 0 200n
let n_pair_ua = abs(@m.xdut.xn_pair.xm3.msky130_fd_pr__nfet_01v8[id]) * 16 * 1e6
let p_pair_ua = abs(@m.xdut.xp_pair.xm3.msky130_fd_pr__pfet_01v8_lvt[id]) * 16 * 1e6
wrdata follower.txt v(out) v(inp) n_pair_ua p_pair_ua
.endc
.end
