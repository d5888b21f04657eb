* ----------------------------------------------------------------------
* array_nfet_8x8.spice  8 x 8 nfet units, drains by letter, dummy ring
* ----------------------------------------------------------------------
.subckt array_nfet_8x8 da db dc de g s b
XMA   da g s b  sky130_fd_pr__nfet_01v8  W=13.44 L=0.15 nf=32
XMB   db g s b  sky130_fd_pr__nfet_01v8  W=6.72  L=0.15 nf=16
XMC   dc g s b  sky130_fd_pr__nfet_01v8  W=3.36  L=0.15 nf=8
XME   de g s b  sky130_fd_pr__nfet_01v8  W=3.36  L=0.15 nf=8

* dummy ring of 36 units, every terminal on the body
XD0   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD1   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD2   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD3   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD4   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD5   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD6   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD7   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD8   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD9   b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD10  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD11  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD12  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD13  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD14  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD15  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD16  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD17  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD18  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD19  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD20  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD21  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD22  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD23  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD24  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD25  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD26  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD27  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD28  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD29  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD30  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD31  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD32  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD33  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD34  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
XD35  b b b b  sky130_fd_pr__nfet_01v8  W=0.42  L=0.15 nf=1
.ends array_nfet_8x8
