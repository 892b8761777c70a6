* ota follower slew and output swing
* The input steps from 0.4 to 1.4 V at 2 us and back at 12 us, then falls
* to 0 V and ramps to VDD from 30 us to 430 us. The ramp's 5 V/ms lags the
* output by under 1 mV at the least GBW, against the 10 mV of the swing row.
* The steps take 10 ns: with 1 ns edges at fs the kit's res_xhigh_po model
* let the node between the nulling resistor and the Miller capacitor run to
* -13 kV and stay there.
Vdd vdd 0 {vdd}
Vbs vbs 0 {vdd}
Ib vbs ibias 1u
Vin inp 0 pwl(0 0.4 2u 0.4 2.01u 1.4 12u 1.4 12.01u 0.4 24u 0.4 26u 0 30u 0 430u {vdd})
Xdut vdd 0 inp out out ibias sb_ota
Cl out 0 5p
Rl out mid 100k
Vm mid 0 0.9

.control
tran 25n 430u 0 200n
wrdata tran.txt v(out) v(inp)
.endc
.end
