* ----------------------------------------------------------------------
* mirror_pfet_122.spice   PMOS mirror 1:2:2, pattern DCBABCD/DBCACBD
* ----------------------------------------------------------------------
* 1:2:2 drawn as 2:4:4 units of 2 um
.subckt mirror_pfet_122 dr d1 d2 s b
XMR   dr dr s b  sky130_fd_pr__pfet_01v8  W=8    L=1    nf=4
XM1   d1 dr s b  sky130_fd_pr__pfet_01v8  W=16   L=1    nf=8
XM2   d2 dr s b  sky130_fd_pr__pfet_01v8  W=16   L=1    nf=8

* dummy units, gate on the body
XD0   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD1   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD2   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD3   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD4   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD5   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD6   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
XD7   s b s b    sky130_fd_pr__pfet_01v8  W=2    L=1    nf=1
.ends mirror_pfet_122
