* wiring_low_a with a garbled resistor value
.subckt wiring_garbled DA DB G1 G2 S B
X0 DA G1 S__1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 DB G2 S__2 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
R0 S S__1 1o0
R1 S S__2 100
.ends
