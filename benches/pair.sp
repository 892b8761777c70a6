* pair offset: each common-centroid pair into matched resistor loads

.param vcmn=0.9 vcmp=0.5 itail=10u rload=40k

Vdd vdd 0 {vdd}
Vss vss 0 0

* nfet pairs: tail current into the source, loads to VDD
Vgn gn2 0 {vcmn}
Vidn gn1 gn2 0
Xn1 dan1 dbn1 gn1 gn2 sn1 vss sb_pair_nfet_w1_l0p5_nf4_d2
Itn1 sn1 vss {itail}
Ran1 vdd dan1 {rload}
Rbn1 vdd dbn1 {rload}
Xn2 dan2 dbn2 gn1 gn2 sn2 vss sb_pair_nfet_w5_l1_nf12_d2
Itn2 sn2 vss {itail}
Ran2 vdd dan2 {rload}
Rbn2 vdd dbn2 {rload}
Xn3 dan3 dbn3 gn1 gn2 sn3 vss sb_pair_nfet_w1_l0p5_nf4_d2_x2
Itn3 sn3 vss {itail}
Ran3 vdd dan3 {rload}
Rbn3 vdd dbn3 {rload}
Xn4 dan4 dbn4 gn1 gn2 sn4 vss sb_pair_nfet_w26p04_l0p5_nf4_d2
Itn4 sn4 vss {itail}
Ran4 vdd dan4 {rload}
Rbn4 vdd dbn4 {rload}
Xn5 dan5 dbn5 gn1 gn2 sn5 vss sb_pair_nfet_w5_l4_nf8_d2
Itn5 sn5 vss {itail}
Ran5 vdd dan5 {rload}
Rbn5 vdd dbn5 {rload}
Xn6 dan6 dbn6 gn1 gn2 sn6 vss sb_pair_nfet_w4_l16_nf8_d2
Itn6 sn6 vss {itail}
Ran6 vdd dan6 {rload}
Rbn6 vdd dbn6 {rload}
Xn7 dan7 dbn7 gn1 gn2 sn7 vss sb_pair_nfet_w5_l2_nf8_d2
Itn7 sn7 vss {itail}
Ran7 vdd dan7 {rload}
Rbn7 vdd dbn7 {rload}
* the OTA's folding sinks; with a tail of 10 uA the extracted pair needs gmin
* stepping at every point of both sweeps at ff_hot, so it takes 20 uA
Xn8 dan8 dbn8 gn1 gn2 sn8 vss sb_pair_nfet_w12_l16_nf8_d2
Itn8 sn8 vss 20u
Ran8 vdd dan8 {rload / 2}
Rbn8 vdd dbn8 {rload / 2}

* pfet_01v8_lvt pairs: tail current from VDD, loads to VSS
Vgp gp2 0 {vcmp}
Vidp gp1 gp2 0
Xp1 dap1 dbp1 gp1 gp2 sp1 vdd sb_pair_pfetlvt_w2_l0p5_nf4_d2
Itp1 vdd sp1 {itail}
Rap1 dap1 vss {rload}
Rbp1 dbp1 vss {rload}
Xp2 dap2 dbp2 gp1 gp2 sp2 vdd sb_pair_pfetlvt_w5_l1_nf12_d2
Itp2 vdd sp2 {itail}
Rap2 dap2 vss {rload}
Rbp2 dbp2 vss {rload}
Xp3 dap3 dbp3 gp1 gp2 sp3 vdd sb_pair_pfetlvt_w5_l1_nf16_d2_x2
Itp3 vdd sp3 {itail}
Rap3 dap3 vss {rload}
Rbp3 dbp3 vss {rload}
Xp4 dap4 dbp4 gp1 gp2 sp4 vdd sb_pair_pfetlvt_w25p77_l0p5_nf4_d2_x2
Itp4 vdd sp4 {itail}
Rap4 dap4 vss {rload}
Rbp4 dbp4 vss {rload}
Xp5 dap5 dbp5 gp1 gp2 sp5 vdd sb_pair_pfetlvt_w5_l4_nf16_d2
Itp5 vdd sp5 {itail}
Rap5 dap5 vss {rload}
Rbp5 dbp5 vss {rload}
* the OTA's folding sources run 1.5 uA a device, so this pair takes a tail of 3 uA
Xp6 dap6 dbp6 gp1 gp2 sp6 vdd sb_pair_pfetlvt_w0p75_l16_nf4_d2
Itp6 vdd sp6 3u
Rap6 dap6 vss {rload * 10 / 3}
Rbp6 dbp6 vss {rload * 10 / 3}
Xp7 dap7 dbp7 gp1 gp2 sp7 vdd sb_pair_pfetlvt_w5_l2_nf8_d2
Itp7 vdd sp7 {itail}
Rap7 dap7 vss {rload}
Rbp7 dbp7 vss {rload}

.control
* the offset is the G1 - G2 voltage at which both drains are equal
dc Vidn -50m 50m 50u
let on1 = v(dan1) - v(dbn1)
let on2 = v(dan2) - v(dbn2)
let on3 = v(dan3) - v(dbn3)
let on4 = v(dan4) - v(dbn4)
let on5 = v(dan5) - v(dbn5)
let on6 = v(dan6) - v(dbn6)
let on7 = v(dan7) - v(dbn7)
let on8 = v(dan8) - v(dbn8)
meas dc vn1 when on1=0
meas dc vn2 when on2=0
meas dc vn3 when on3=0
meas dc vn4 when on4=0
meas dc vn5 when on5=0
meas dc vn6 when on6=0
meas dc vn7 when on7=0
meas dc vn8 when on8=0
let vos_uv = vn1 * 1e6
print vos_uv
let vos_uv = vn2 * 1e6
print vos_uv
let vos_uv = vn3 * 1e6
print vos_uv
let vos_uv = vn4 * 1e6
print vos_uv
let vos_uv = vn5 * 1e6
print vos_uv
let vos_uv = vn6 * 1e6
print vos_uv
let vos_uv = vn7 * 1e6
print vos_uv
let vos_uv = vn8 * 1e6
print vos_uv

dc Vidp -50m 50m 50u
let op1 = v(dap1) - v(dbp1)
let op2 = v(dap2) - v(dbp2)
let op3 = v(dap3) - v(dbp3)
let op4 = v(dap4) - v(dbp4)
let op5 = v(dap5) - v(dbp5)
let op6 = v(dap6) - v(dbp6)
let op7 = v(dap7) - v(dbp7)
meas dc vp1 when op1=0
meas dc vp2 when op2=0
meas dc vp3 when op3=0
meas dc vp4 when op4=0
meas dc vp5 when op5=0
meas dc vp6 when op6=0
meas dc vp7 when op7=0
let vos_uv = vp1 * 1e6
print vos_uv
let vos_uv = vp2 * 1e6
print vos_uv
let vos_uv = vp3 * 1e6
print vos_uv
let vos_uv = vp4 * 1e6
print vos_uv
let vos_uv = vp5 * 1e6
print vos_uv
let vos_uv = vp6 * 1e6
print vos_uv
let vos_uv = vp7 * 1e6
print vos_uv
.endc
.end
