* ----------------------------------------------------------------------
* pair_nfet_rows.spice  NMOS pair in two rows, pattern DABBAD/DBAABD
* ----------------------------------------------------------------------
.subckt pair_nfet_rows da db ga gb s b
XMA   da ga s b  sky130_fd_pr__nfet_01v8  W=16   L=0.5  nf=8
XMB   db gb s b  sky130_fd_pr__nfet_01v8  W=16   L=0.5  nf=8

* dummy units, gate on the body
XD0   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD1   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD2   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD3   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD4   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD5   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD6   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
XD7   s b s b    sky130_fd_pr__nfet_01v8  W=2    L=0.5  nf=1
.ends pair_nfet_rows
