* ----------------------------------------------------------------------
* nfet_stack.spice  nfet_01v8, ports on met4
* ----------------------------------------------------------------------
.subckt nfet_stack d g s b
XM0   d g s b  sky130_fd_pr__nfet_01v8  W=2    L=0.15 nf=2
.ends nfet_stack
