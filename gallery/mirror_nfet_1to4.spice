* ----------------------------------------------------------------------
* mirror_nfet_1to4.spice  NMOS mirror 1:4, pattern DBBABBD
* ----------------------------------------------------------------------
.subckt mirror_nfet_1to4 dr d1 s b
XMR   dr dr s b  sky130_fd_pr__nfet_01v8  W=4    L=0.5  nf=2
XM1   d1 dr s b  sky130_fd_pr__nfet_01v8  W=16   L=0.5  nf=8

* dummy units, gate on the body
XD0   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD1   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD2   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD3   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
.ends mirror_nfet_1to4
