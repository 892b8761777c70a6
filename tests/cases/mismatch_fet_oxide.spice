* An nfet_01v8 whose mismatch also draws its oxide thickness
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
+ deltox = {4e-11*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {0.005*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model nshort_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-4 wmin = 4.2E-7
+ wmax = 1E-4 version = 4.5
.ends sky130_fd_pr__nfet_01v8
