* ----------------------------------------------------------------------
* quad.spice   double-balanced nfet switch quad of one path
* ----------------------------------------------------------------------
* Each switch is 20 um, four fingers of 5 um at L 0.15 um. Its channel
* sits at the TIA input common mode near 0.5 V, where Ron is 37 to 122
* ohm over the corners (FM I/Q Passive Mixer Design Note, section 2.6).

.subckt quad in_p in_n lo_p lo_n out_p out_n vss
XS1   in_p  lo_p out_p vss  sky130_fd_pr__nfet_01v8  W=5  L=0.15  m=4
XS2   in_n  lo_p out_n vss  sky130_fd_pr__nfet_01v8  W=5  L=0.15  m=4
XS3   in_p  lo_n out_n vss  sky130_fd_pr__nfet_01v8  W=5  L=0.15  m=4
XS4   in_n  lo_n out_p vss  sky130_fd_pr__nfet_01v8  W=5  L=0.15  m=4
.ends quad
