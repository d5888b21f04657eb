* ----------------------------------------------------------------------
* pair_nfet_odd.spice   NMOS pair, pattern DABABABBABABAD
* ----------------------------------------------------------------------
* 3 units a side drawn as 6 units of 1 um
.subckt pair_nfet_odd da db ga gb s b
XMA   da ga s b  sky130_fd_pr__nfet_01v8  W=12   L=0.5  nf=12
XMB   db gb s b  sky130_fd_pr__nfet_01v8  W=12   L=0.5  nf=12

* dummy units, gate on the body
XD0   s b s b    sky130_fd_pr__nfet_01v8  W=1    L=0.5  nf=1
XD1   s b s b    sky130_fd_pr__nfet_01v8  W=1    L=0.5  nf=1
XD2   s b s b    sky130_fd_pr__nfet_01v8  W=1    L=0.5  nf=1
XD3   s b s b    sky130_fd_pr__nfet_01v8  W=1    L=0.5  nf=1
.ends pair_nfet_odd
