* chopper switch devices: on-resistance per square against common mode, and each switch's peak

Vdd vdd 0 {vdd}
Vss vss 0 0

* clock levels
Von on 0 {vdd}
Voff off 0 0

* common mode in 61 steps from 0.2 V to vdd - 0.2 V, 20 mV at 1.62 V
Vx x 0 0
Bcm cm 0 V = 0.2 + v(x) * ({vdd} - 0.4) / 61
Vlo lo cm -0.5m
Vhi hi cm 0.5m

* the kit's nfet_01v8 and pfet_01v8_lvt at l = 0.35 um, gates at the chopper's drive
Vn0p42 hi dn0p42 0
XN0p42 dn0p42 on lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
Vn0p5 hi dn0p5 0
XN0p5 dn0p5 on lo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.35
Vn0p55 hi dn0p55 0
XN0p55 dn0p55 on lo vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.35
Vn0p6 hi dn0p6 0
XN0p6 dn0p6 on lo vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.35
Vn0p8 hi dn0p8 0
XN0p8 dn0p8 on lo vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.35
Vn1 hi dn1 0
XN1 dn1 on lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.35
Vn1p25 hi dn1p25 0
XN1p25 dn1p25 on lo vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.35
Vn1p5 hi dn1p5 0
XN1p5 dn1p5 on lo vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.35
Vn2 hi dn2 0
XN2 dn2 on lo vss sky130_fd_pr__nfet_01v8 w=2 l=0.35
Vn2p5 hi dn2p5 0
XN2p5 dn2p5 on lo vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35
Vn3 hi dn3 0
XN3 dn3 on lo vss sky130_fd_pr__nfet_01v8 w=3 l=0.35
Vn3p5 hi dn3p5 0
XN3p5 dn3p5 on lo vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.35
Vn3p67 hi dn3p67 0
XN3p67 dn3p67 on lo vss sky130_fd_pr__nfet_01v8 w=3.67 l=0.35
Vn4 hi dn4 0
XN4 dn4 on lo vss sky130_fd_pr__nfet_01v8 w=4 l=0.35
Vn5 hi dn5 0
XN5 dn5 on lo vss sky130_fd_pr__nfet_01v8 w=5 l=0.35
Vn6 hi dn6 0
XN6 dn6 on lo vss sky130_fd_pr__nfet_01v8 w=6 l=0.35
Vn7 hi dn7 0
XN7 dn7 on lo vss sky130_fd_pr__nfet_01v8 w=7 l=0.35
Vn7p335 hi dn7p335 0
XN7p335 dn7p335 on lo vss sky130_fd_pr__nfet_01v8 w=7.335 l=0.35
Vn8 hi dn8 0
XN8 dn8 on lo vss sky130_fd_pr__nfet_01v8 w=8 l=0.35
Vn10 hi dn10 0
XN10 dn10 on lo vss sky130_fd_pr__nfet_01v8 w=10 l=0.35
Vn13p085 hi dn13p085 0
XN13p085 dn13p085 on lo vss sky130_fd_pr__nfet_01v8 w=13.085 l=0.35
Vp0p42 hi dp0p42 0
XP0p42 dp0p42 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Vp0p5 hi dp0p5 0
XP0p5 dp0p5 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
Vp0p55 hi dp0p55 0
XP0p55 dp0p55 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35
Vp0p6 hi dp0p6 0
XP0p6 dp0p6 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35
Vp0p8 hi dp0p8 0
XP0p8 dp0p8 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35
Vp1 hi dp1 0
XP1 dp1 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Vp1p25 hi dp1p25 0
XP1p25 dp1p25 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.35
Vp1p5 hi dp1p5 0
XP1p5 dp1p5 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
Vp2 hi dp2 0
XP2 dp2 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Vp2p5 hi dp2p5 0
XP2p5 dp2p5 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
Vp3 hi dp3 0
XP3 dp3 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
Vp3p5 hi dp3p5 0
XP3p5 dp3p5 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35
Vp3p67 hi dp3p67 0
XP3p67 dp3p67 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=3.67 l=0.35
Vp4 hi dp4 0
XP4 dp4 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Vp5 hi dp5 0
XP5 dp5 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
Vp6 hi dp6 0
XP6 dp6 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
Vp7 hi dp7 0
XP7 dp7 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35
Vp7p335 hi dp7p335 0
XP7p335 dp7p335 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=7.335 l=0.35
Vp8 hi dp8 0
XP8 dp8 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35
Vp10 hi dp10 0
XP10 dp10 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Vp13p085 hi dp13p085 0
XP13p085 dp13p085 off lo vdd sky130_fd_pr__pfet_01v8_lvt w=13.085 l=0.35

* the smallest cell twice, phase 1 on, then phase 2 on: its four switches
Vs1 hi s1 0
Vs2 hi s2 0
X1 lo lo s1 s2 on off off on vdd vss sb_chopper_wn3p67_wp7p335_l0p35
Vs3 hi s3 0
Vs4 hi s4 0
X2 lo lo s3 s4 off on on off vdd vss sb_chopper_wn3p67_wp7p335_l0p35

* each cell's IP-OP switch with its nfet alone on, then its pfet alone
Vcnwn3p67 hi cnwn3p67 0
X3 lo lo cnwn3p67 hi on on off on vdd vss sb_chopper_wn3p67_wp7p335_l0p35
Vcpwn3p67 hi cpwn3p67 0
X4 lo lo cpwn3p67 hi off off off on vdd vss sb_chopper_wn3p67_wp7p335_l0p35
Vcnwn4 hi cnwn4 0
X5 lo lo cnwn4 hi on on off on vdd vss sb_chopper_wn4_wp8_l0p35
Vcpwn4 hi cpwn4 0
X6 lo lo cpwn4 hi off off off on vdd vss sb_chopper_wn4_wp8_l0p35
Vcnwn13 hi cnwn13 0
X7 lo lo cnwn13 hi on on off on vdd vss sb_chopper_wn13p085_wp13p085_l0p35
Vcpwn13 hi cpwn13 0
X8 lo lo cpwn13 hi off off off on vdd vss sb_chopper_wn13p085_wp13p085_l0p35

.control
dc Vx 0 61 1

* on-resistance per square: R W / L
let rn0p42 = 1m / i(Vn0p42) * 0.42 / 0.35
let rn0p5 = 1m / i(Vn0p5) * 0.5 / 0.35
let rn0p55 = 1m / i(Vn0p55) * 0.55 / 0.35
let rn0p6 = 1m / i(Vn0p6) * 0.6 / 0.35
let rn0p8 = 1m / i(Vn0p8) * 0.8 / 0.35
let rn1 = 1m / i(Vn1) * 1 / 0.35
let rn1p25 = 1m / i(Vn1p25) * 1.25 / 0.35
let rn1p5 = 1m / i(Vn1p5) * 1.5 / 0.35
let rn2 = 1m / i(Vn2) * 2 / 0.35
let rn2p5 = 1m / i(Vn2p5) * 2.5 / 0.35
let rn3 = 1m / i(Vn3) * 3 / 0.35
let rn3p5 = 1m / i(Vn3p5) * 3.5 / 0.35
let rn3p67 = 1m / i(Vn3p67) * 3.67 / 0.35
let rn4 = 1m / i(Vn4) * 4 / 0.35
let rn5 = 1m / i(Vn5) * 5 / 0.35
let rn6 = 1m / i(Vn6) * 6 / 0.35
let rn7 = 1m / i(Vn7) * 7 / 0.35
let rn7p335 = 1m / i(Vn7p335) * 7.335 / 0.35
let rn8 = 1m / i(Vn8) * 8 / 0.35
let rn10 = 1m / i(Vn10) * 10 / 0.35
let rn13p085 = 1m / i(Vn13p085) * 13.085 / 0.35
let rp0p42 = 1m / i(Vp0p42) * 0.42 / 0.35
let rp0p5 = 1m / i(Vp0p5) * 0.5 / 0.35
let rp0p55 = 1m / i(Vp0p55) * 0.55 / 0.35
let rp0p6 = 1m / i(Vp0p6) * 0.6 / 0.35
let rp0p8 = 1m / i(Vp0p8) * 0.8 / 0.35
let rp1 = 1m / i(Vp1) * 1 / 0.35
let rp1p25 = 1m / i(Vp1p25) * 1.25 / 0.35
let rp1p5 = 1m / i(Vp1p5) * 1.5 / 0.35
let rp2 = 1m / i(Vp2) * 2 / 0.35
let rp2p5 = 1m / i(Vp2p5) * 2.5 / 0.35
let rp3 = 1m / i(Vp3) * 3 / 0.35
let rp3p5 = 1m / i(Vp3p5) * 3.5 / 0.35
let rp3p67 = 1m / i(Vp3p67) * 3.67 / 0.35
let rp4 = 1m / i(Vp4) * 4 / 0.35
let rp5 = 1m / i(Vp5) * 5 / 0.35
let rp6 = 1m / i(Vp6) * 6 / 0.35
let rp7 = 1m / i(Vp7) * 7 / 0.35
let rp7p335 = 1m / i(Vp7p335) * 7.335 / 0.35
let rp8 = 1m / i(Vp8) * 8 / 0.35
let rp10 = 1m / i(Vp10) * 10 / 0.35
let rp13p085 = 1m / i(Vp13p085) * 13.085 / 0.35
let cnwn3p67 = 1m / i(Vcnwn3p67) * 3.67 / 0.35
let cpwn3p67 = 1m / i(Vcpwn3p67) * 7.335 / 0.35
let cnwn4 = 1m / i(Vcnwn4) * 4 / 0.35
let cpwn4 = 1m / i(Vcpwn4) * 8 / 0.35
let cnwn13 = 1m / i(Vcnwn13) * 13.085 / 0.35
let cpwn13 = 1m / i(Vcpwn13) * 13.085 / 0.35

* peak of each switch of the smallest cell over the range
let r1 = 1m / i(Vs1)
meas dc peak1 max r1
let ron_peak_ohm = peak1
print ron_peak_ohm
let r2 = 1m / i(Vs2)
meas dc peak2 max r2
let ron_peak_ohm = peak2
print ron_peak_ohm
let r3 = 1m / i(Vs3)
meas dc peak3 max r3
let ron_peak_ohm = peak3
print ron_peak_ohm
let r4 = 1m / i(Vs4)
meas dc peak4 max r4
let ron_peak_ohm = peak4
print ron_peak_ohm
wrdata chopper_rsq.txt rn0p42 rn0p5 rn0p55 rn0p6 rn0p8 rn1 rn1p25 rn1p5 rn2 rn2p5 rn3 rn3p5 rn3p67 rn4 rn5 rn6 rn7 rn7p335 rn8 rn10 rn13p085 rp0p42 rp0p5 rp0p55 rp0p6 rp0p8 rp1 rp1p25 rp1p5 rp2 rp2p5 rp3 rp3p5 rp3p67 rp4 rp5 rp6 rp7 rp7p335 rp8 rp10 rp13p085
wrdata chopper_rsq_cells.txt cnwn3p67 cpwn3p67 cnwn4 cpwn4 cnwn13 cpwn13 r1 r2 r3 r4
.endc
.end
