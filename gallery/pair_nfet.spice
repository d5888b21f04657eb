* ----------------------------------------------------------------------
* pair_nfet.spice NMOS pair, pattern DABBAD
* ----------------------------------------------------------------------
.subckt pair_nfet da db ga gb s b
XMA   da ga s b  sky130_fd_pr__nfet_01v8  W=8    L=0.5  nf=4
XMB   db gb s b  sky130_fd_pr__nfet_01v8  W=8    L=0.5  nf=4

* dummy units, gate on the body
XD0   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD1   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD2   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD3   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
.ends pair_nfet
