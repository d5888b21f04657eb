* ----------------------------------------------------------------------
* nfet_f4.spice   nfet_01v8, four fingers and end dummies
* ----------------------------------------------------------------------
.subckt nfet_f4 d g s b
XM0   d g s b  sky130_fd_pr__nfet_01v8  W=4    L=0.5  nf=4

* end dummies, gate on the body
XD0   s b s b  sky130_fd_pr__nfet_01v8  W=1    L=0.5  nf=1
XD1   s b s b  sky130_fd_pr__nfet_01v8  W=1    L=0.5  nf=1
.ends nfet_f4
