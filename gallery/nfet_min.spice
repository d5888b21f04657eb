* ----------------------------------------------------------------------
* nfet_min.spice  nfet_01v8 at minimum W and L
* ----------------------------------------------------------------------
.subckt nfet_min d g s b
XM0   d g s b  sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 nf=1
.ends nfet_min
