* Made-up S wiring of pairs for benches/study/pair_wiring.py
* S to S__n: two 100 ohm in parallel; S__n to S__1 100 ohm, to S__2
* 200 ohm, and S__2 to S__3 400 ohm. With a 10 uA tail, 2.5 uA a finger:
* S__n 500 uV, S__1 1000 uV, S__2 1500 uV, S__3 2500 uV; from the port
* S__1 150 ohm, S__2 250 ohm, S__3 650 ohm.

* A's two fingers on S__1, B's on S__2 and S__3: A - B = -1000 uV
.subckt wiring_low_a DA DB G1 G2 S B
X0 DA G1 S__1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 S__1 G1 DA__1 B sky130_fd_pr__nfet_01v8
+ w=1 l=0.5
X2 DB G2 S__2 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 S__3 G2 DB B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 DA B DA__1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
C0 S__1 B 1f
R0 S S__n 100
R1 S__n S 0.1k
R2 S__n S__1 100
R3 S__n S__2 200
R4 S__2 S__3 400
R5 DA DA__1 50
.ends

* the sides swapped: A's fingers on S__2 and S__3, B's on S__1: A - B = +1000 uV
.subckt wiring_low_b DA DB G1 G2 S B
X0 DB G2 S__1 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X1 S__1 G2 DB B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X2 DA G1 S__2 B sky130_fd_pr__nfet_01v8 w=1 l=0.5
X3 S__3 G1 DA B sky130_fd_pr__nfet_01v8 w=1 l=0.5
R0 S S__n 100
R1 S__n S 100
R2 S__n S__1 100
R3 S__n S__2 200
R4 S__2 S__3 400
.ends

* wiring_low_a as a pfet pair: the current leaves the port, so the sources
* stand below it and A - B = +1000 uV
.subckt wiring_pfet DA DB G1 G2 S B
X0 DA G1 S__1 B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X1 S__1 G1 DA B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X2 DB G2 S__2 B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X3 S__3 G2 DB B sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
R0 S S__n 100
R1 S__n S 100
R2 S__n S__1 100
R3 S__n S__2 200
R4 S__2 S__3 400
.ends

* a cell that is no pair
.subckt wiring_mirror DIN DOUT S B
X0 DIN DIN S B sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
