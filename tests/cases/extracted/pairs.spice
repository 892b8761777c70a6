* A hand-written stand-in for an extracted OTA: flat kit fets numbered as
* Magic numbers them, two fingers a side in each input pair, a decoy fet
* gated by INP off the pairs' tails, and one finger continued on a '+' line
.subckt other VDD VSS INP INN
X0 fa INP tn VSS sky130_fd_pr__nfet_01v8 w=5 l=4
.ends other
.subckt sb_ota VDD VSS INP INN OUT IBIAS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
X1 fb INP tn VSS sky130_fd_pr__nfet_01v8 w=5 l=4
X2 tn INN fa VSS sky130_fd_pr__nfet_01v8 w=5 l=4
X3 ga INN tp tp sky130_fd_pr__pfet_01v8_lvt w=5 l=4
X4 tp INP gb tp sky130_fd_pr__pfet_01v8_lvt w=5 l=4
X5 fa INN tn VSS
+ sky130_fd_pr__nfet_01v8 w=5 l=4
X6 tn INP fb VSS sky130_fd_pr__nfet_01v8 w=5 l=4
X7 gb INP tp tp sky130_fd_pr__pfet_01v8_lvt w=5 l=4
X8 tp INN ga tp sky130_fd_pr__pfet_01v8_lvt w=5 l=4
X9 x INP y VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X10 OUT o1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1
X11 o1 cz VSS sky130_fd_pr__res_xhigh_po_0p35 l=6.5
C0 INP VSS 1e-15
.ends sb_ota
