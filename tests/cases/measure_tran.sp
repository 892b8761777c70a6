* follower of known slew and tracking error, timed as the ota tran bench
* The input is the bench's: a step from 0.4 to 1.4 V at 2 us and back at
* 12 us, a fall to 0 V from 24 to 26 us and a ramp to 1.8 V from 30 us to
* 430 us. The output rises in rise and falls in fall, topping out at peak,
* and on the ramp is the input plus an error that is zero from 0.4 to 1.4 V
* and reaches 10 mV at 0.25 V and -10 mV at 1.45 V.
* The error is a node of its own, and its tolerances tight, so that Newton
* does not stop a step early with the tangent's error of about 3 uV.
.param rise=1u fall=2u peak=1.4
Vin inp 0 pwl(0 0.4 2u 0.4 2.001u 1.4 12u 1.4 12.001u 0.4 24u 0.4 26u 0 30u 0 430u 1.8)
Vfollow follow 0 pwl(0 0.4 2u 0.4 {2u + rise} {peak} 12u {peak} {12u + fall} 0.4 24u 0.4 26u 0 30u 0 430u 1.8)
Berror error 0 V = v(inp) < 0.4 ? 0.01 * ((0.4 - v(inp)) / 0.15)^2 : (v(inp) > 1.4 ? -0.01 * ((v(inp) - 1.4) / 0.05)^2 : 0)
Eout out follow error 0 1
.options reltol=1e-6 vntol=1e-12

.control
* 1 V in 1 us up and in 2 us down
tran 25n 430u 0 200n
wrdata fast_rise/tran.txt v(out) v(inp)

* 10 mV short of the 90 % level at 1.3 V
alterparam peak=1.29
reset
tran 25n 430u 0 200n
wrdata short/tran.txt v(out) v(inp)

* 1 V in 2 us up and in 1 us down, also with one scale and a names row
alterparam peak=1.4
alterparam rise=2u
alterparam fall=1u
reset
tran 25n 430u 0 200n
wrdata slow_rise/tran.txt v(out) v(inp)
set wr_singlescale
set wr_vecnames
wrdata named/tran.txt v(out) v(inp)
.endc
.end
