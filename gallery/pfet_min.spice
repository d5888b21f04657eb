* ----------------------------------------------------------------------
* pfet_min.spice  pfet_01v8 at minimum W and L
* ----------------------------------------------------------------------
.subckt pfet_min d g s b
XM0   d g s b  sky130_fd_pr__pfet_01v8  W=0.42 L=0.15 nf=1
.ends pfet_min
