* ----------------------------------------------------------------------
* tia.spice   RC-feedback TIA of one mixer path
* ----------------------------------------------------------------------
* Rf 9.45 kohm and Cf 37 pF set the 450 kHz pole. Cin, 10 pF, filters the
* LO harmonics at the inputs, which sit at the OTA's common mode near 0.5 V.

.subckt tia inp inn outp outn ibias vdd vss
XOTA  inp   inn  outp  outn  ibias vdd vss  ota

* feedback, each side crossed to the opposite input
XRFP  outp  inn  vss   sky130_fd_pr__res_high_po_1p41    L=39.8
XRFN  outn  inp  vss   sky130_fd_pr__res_high_po_1p41    L=39.8
XCFP  outp  inn        sky130_fd_pr__cap_mim_m3_1        W=136  L=136
XCFN  outn  inp        sky130_fd_pr__cap_mim_m3_1        W=136  L=136

* input filter between the inputs
XCIN  inp   inn        sky130_fd_pr__cap_mim_m3_1        W=70.5 L=70.5
.ends tia
