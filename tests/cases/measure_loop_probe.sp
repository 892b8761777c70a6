* two-pole loops through the ac bench's probe, with the bench's four files
* Each loop is T = gain / ((1 + jf/p1)(1 + jf/p2)). The amplifier's INN has
* an input resistance rin to ground and its output a series resistance rout,
* so neither injection alone gives T: with r = rout / rin and A = T (1 + r),
* the voltage injection gives Tv = A + r and the current injection
* Ti = (A + 1) / r.
* The first loop is measure_two_pole.sp's, which writes its ac.txt; this
* deck writes its inn.txt, probe.txt and step.txt beside it, and
* probe_named.txt with one scale and a names row. The others, each in a
* folder of its own with all four files, sit just past the rows' limits:
* pm_above at 60.5 deg, pm_below at 59.5 deg, both at 1.5 MHz, and
* gbw_below at 0.99 MHz with 70 deg.
.param gain=1e4 p1=100 p2=2meg rin=10k rout=5k

.subckt two_pole inp inn out
Rin inn 0 {rin}
G1 0 first inp inn {gain * (rin + rout) / rin / 1meg}
R1 first 0 1meg
C1 first 0 {1 / (8 * atan(1) * p1 * 1meg)}
E1 buffered 0 first 0 1
R2 buffered second 1k
C2 second 0 {1 / (8 * atan(1) * p2 * 1k)}
E2 drive 0 second 0 1
Rout drive out {rout}
.ends

* follower broken between OUT and INN by the probe
Vin inp 0 dc 0.9 ac 0 pwl(0 0.9 1u 0.9 1.01u 0.91 10u 0.91)
Xloop inp fb out two_pole
Vi fb out dc 0 ac 1
Ii 0 out dc 0 ac 0

* open loops driven at INP and at INN, loaded by rin as in the follower
Vinp inp_open 0 dc 0 ac 1
Xinp inp_open 0 out_inp two_pole
Rinp out_inp 0 {rin}
Vinn inn_open 0 dc 0 ac 1
Xinn 0 inn_open out_inn two_pole
Rinn out_inn 0 {rin}

.control
* measure_two_pole.sp's loop
ac dec 50 1 1e9
let inn_db = db(-v(out_inn))
let inn_deg = 180 * cph(-v(out_inn)) / pi
wrdata inn.txt inn_db inn_deg
set voltage_plot = $curplot
alter Vi ac = 0
alter Ii ac = 1
ac dec 50 1 1e9
let v_fb = {$voltage_plot}.v(fb)
let v_out = {$voltage_plot}.v(out)
* i(vi) flows from fb through Vi into out
let i_fb = -i(vi)
wrdata probe.txt v_fb v_out i_fb
set wr_singlescale
set wr_vecnames
wrdata probe_named.txt v_fb v_out i_fb
unset wr_singlescale
unset wr_vecnames
tran 5n 10u 0 5n
wrdata step.txt v(out) v(inp)

* phase margin 60.5 deg at 1.5 MHz
alterparam gain=17235
alterparam p2=2.6508meg
* reset reloads the deck, with Vi back at ac 1 and Ii at ac 0
reset
ac dec 50 1 1e9
let loop_db = db(v(out_inp))
let loop_deg = 180 * cph(v(out_inp)) / pi
wrdata pm_above/ac.txt loop_db loop_deg
let inn_db = db(-v(out_inn))
let inn_deg = 180 * cph(-v(out_inn)) / pi
wrdata pm_above/inn.txt inn_db inn_deg
set voltage_plot = $curplot
alter Vi ac = 0
alter Ii ac = 1
ac dec 50 1 1e9
let v_fb = {$voltage_plot}.v(fb)
let v_out = {$voltage_plot}.v(out)
let i_fb = -i(vi)
wrdata pm_above/probe.txt v_fb v_out i_fb
tran 5n 10u 0 5n
wrdata pm_above/step.txt v(out) v(inp)

* phase margin 59.5 deg at 1.5 MHz
alterparam gain=17410
alterparam p2=2.5461meg
reset
ac dec 50 1 1e9
let loop_db = db(v(out_inp))
let loop_deg = 180 * cph(v(out_inp)) / pi
wrdata pm_below/ac.txt loop_db loop_deg
let inn_db = db(-v(out_inn))
let inn_deg = 180 * cph(-v(out_inn)) / pi
wrdata pm_below/inn.txt inn_db inn_deg
set voltage_plot = $curplot
alter Vi ac = 0
alter Ii ac = 1
ac dec 50 1 1e9
let v_fb = {$voltage_plot}.v(fb)
let v_out = {$voltage_plot}.v(out)
let i_fb = -i(vi)
wrdata pm_below/probe.txt v_fb v_out i_fb
tran 5n 10u 0 5n
wrdata pm_below/step.txt v(out) v(inp)

* unity gain at 0.99 MHz with 70 deg
alterparam gain=10536
alterparam p2=2.7191meg
reset
ac dec 50 1 1e9
let loop_db = db(v(out_inp))
let loop_deg = 180 * cph(v(out_inp)) / pi
wrdata gbw_below/ac.txt loop_db loop_deg
let inn_db = db(-v(out_inn))
let inn_deg = 180 * cph(-v(out_inn)) / pi
wrdata gbw_below/inn.txt inn_db inn_deg
set voltage_plot = $curplot
alter Vi ac = 0
alter Ii ac = 1
ac dec 50 1 1e9
let v_fb = {$voltage_plot}.v(fb)
let v_out = {$voltage_plot}.v(out)
let i_fb = -i(vi)
wrdata gbw_below/probe.txt v_fb v_out i_fb
tran 5n 10u 0 5n
wrdata gbw_below/step.txt v(out) v(inp)
.endc
.end
