* MIM ratio under mismatch: the current into each held top plate for 1 V of ac on its own bottom plate

* Every top plate is held at vdd/2 through its own 0 V sense source. Each
* analysis drives one bottom plate of every array, so a top plate's current
* comes only from its own capacitor and its own wiring.
Vmid mid 0 {vdd / 2}

* 4 + 4 units
X1 t1a b1a t2a b2a 0 sb_mim_8x8_4_4
Vt1a mid t1a 0
Vt2a mid t2a 0
Vb1a b1a 0 0 ac 0
Vb2a b2a 0 0 ac 0

* 40 + 40 units
X2 t1b b1b t2b b2b 0 sb_mim_8x8_40_40
Vt1b mid t1b 0
Vt2b mid t2b 0
Vb1b b1b 0 0 ac 0
Vb2b b2b 0 0 ac 0

* 64 + 2 units on each side
X3 t1c b1c t2c b2c t3c b3c t4c b4c 0 sb_mim_8x8_64_2_64_2
Vt1c mid t1c 0
Vt2c mid t2c 0
Vt3c mid t3c 0
Vt4c mid t4c 0
Vb1c b1c 0 0 ac 0
Vb2c b2c 0 0 ac 0
Vb3c b3c 0 0 ac 0
Vb4c b4c 0 0 ac 0

* 6 + 7 units
X4 t1d b1d t2d b2d 0 sb_mim_8x8_6_7
Vt1d mid t1d 0
Vt2d mid t2d 0
Vb1d b1d 0 0 ac 0
Vb2d b2d 0 0 ac 0

* 3 + 4 units
X5 t1e b1e t2e b2e 0 sb_mim_8x8_3_4
Vt1e mid t1e 0
Vt2e mid t2e 0
Vb1e b1e 0 0 ac 0
Vb2e b2e 0 0 ac 0

* 2 + 4 units
X6 t1f b1f t2f b2f 0 sb_mim_8x8_2_4
Vt1f mid t1f 0
Vt2f mid t2f 0
Vb1f b1f 0 0 ac 0
Vb2f b2f 0 0 ac 0

* 2 + 3 units of 7.5 by 7.5 um
X7 t1g b1g t2g b2g 0 sb_mim_7p5x7p5_2_3
Vt1g mid t1g 0
Vt2g mid t2g 0
Vb1g b1g 0 0 ac 0
Vb2g b2g 0 0 ac 0

.control
* drive the first bottom plates
alter Vb1a ac = 1
alter Vb1b ac = 1
alter Vb1c ac = 1
alter Vb3c ac = 1
alter Vb1d ac = 1
alter Vb1e ac = 1
alter Vb1f ac = 1
alter Vb1g ac = 1
ac lin 1 1meg 1meg
let c1a = mag(i(Vt1a))
let c1b = mag(i(Vt1b))
let c1c = mag(i(Vt1c))
let c3c = mag(i(Vt3c))
let c1d = mag(i(Vt1d))
let c1e = mag(i(Vt1e))
let c1f = mag(i(Vt1f))
let c1g = mag(i(Vt1g))

* then the second
alter Vb1a ac = 0
alter Vb1b ac = 0
alter Vb1c ac = 0
alter Vb3c ac = 0
alter Vb1d ac = 0
alter Vb1e ac = 0
alter Vb1f ac = 0
alter Vb1g ac = 0
alter Vb2a ac = 1
alter Vb2b ac = 1
alter Vb2c ac = 1
alter Vb4c ac = 1
alter Vb2d ac = 1
alter Vb2e ac = 1
alter Vb2f ac = 1
alter Vb2g ac = 1
ac lin 1 1meg 1meg
let ratio_4_4_pct = ((ac1.c1a / mag(i(Vt2a))) / (4 / 4) - 1) * 100
print ratio_4_4_pct
let ratio_40_40_pct = ((ac1.c1b / mag(i(Vt2b))) / (40 / 40) - 1) * 100
print ratio_40_40_pct
let ratio_64_2a_pct = ((ac1.c1c / mag(i(Vt2c))) / (64 / 2) - 1) * 100
print ratio_64_2a_pct
let ratio_64_2b_pct = ((ac1.c3c / mag(i(Vt4c))) / (64 / 2) - 1) * 100
print ratio_64_2b_pct
let ratio_6_7_pct = ((ac1.c1d / mag(i(Vt2d))) / (6 / 7) - 1) * 100
print ratio_6_7_pct
let ratio_3_4_pct = ((ac1.c1e / mag(i(Vt2e))) / (3 / 4) - 1) * 100
print ratio_3_4_pct
let ratio_2_4_pct = ((ac1.c1f / mag(i(Vt2f))) / (2 / 4) - 1) * 100
print ratio_2_4_pct
let ratio_2_3_pct = ((ac1.c1g / mag(i(Vt2g))) / (2 / 3) - 1) * 100
print ratio_2_3_pct
.endc
.end
