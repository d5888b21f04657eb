* ----------------------------------------------------------------------
* matched_caps_pair.spice   extracted-style wiring capacitance of a pair
* ----------------------------------------------------------------------
.subckt pair_nfet da db ga gb s b
XMA   da ga s b  sky130_fd_pr__nfet_01v8  W=8  L=0.5  nf=4
XMB   db gb s b  sky130_fd_pr__nfet_01v8  W=8  L=0.5  nf=4

* drains: da 1.2 + 0.3 + 0.5 = 2.0 fF, db 1.4 + 0.3 + 0.5 = 2.2 fF
Cw0   da        b    1.2f
Cw1   db        b    1.4f
Cw2   da        db   0.3f
Cw3   da        s    0.5f
Cw4   db        s    0.5f

* gates: ga 0.8 + 0.1 = 0.9 fF, gb 0.9 + 0.1 = 1.0 fF
Cw5   ga        b    0.8f
Cw6   gb        b    0.9f
Cw7   ga        gb   0.1f

* a net whose name starts with da but is not a piece of it
Cw8   da_bias   b    5f
.ends pair_nfet
