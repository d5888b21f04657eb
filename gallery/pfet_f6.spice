* ----------------------------------------------------------------------
* pfet_f6.spice   pfet_01v8, six fingers and end dummies
* ----------------------------------------------------------------------
.subckt pfet_f6 d g s b
XM0   d g s b  sky130_fd_pr__pfet_01v8  W=12   L=0.15 nf=6

* end dummies, gate on the body
XD0   s b s b  sky130_fd_pr__pfet_01v8  W=2    L=0.15 nf=1
XD1   s b s b  sky130_fd_pr__pfet_01v8  W=2    L=0.15 nf=1
.ends pfet_f6
