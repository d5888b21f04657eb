* ----------------------------------------------------------------------
* pair_pfet.spice  PMOS pair, pattern DABABBABAD
* ----------------------------------------------------------------------
.subckt pair_pfet da db ga gb s b
XMA   da ga s b  sky130_fd_pr__pfet_01v8  W=40   L=1    nf=8
XMB   db gb s b  sky130_fd_pr__pfet_01v8  W=40   L=1    nf=8

* dummy units, gate on the body
XD0   s b s b    sky130_fd_pr__pfet_01v8  W=5    L=1    nf=1
XD1   s b s b    sky130_fd_pr__pfet_01v8  W=5    L=1    nf=1
XD2   s b s b    sky130_fd_pr__pfet_01v8  W=5    L=1    nf=1
XD3   s b s b    sky130_fd_pr__pfet_01v8  W=5    L=1    nf=1
.ends pair_pfet
