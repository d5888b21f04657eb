* ----------------------------------------------------------------------
* ota.spice   two-stage fully differential OTA for the TIA
* ----------------------------------------------------------------------
* PMOS-input Miller OTA with its inputs near 0.5 V and its outputs near
* 0.78 V. Each kit device is given per finger, W being one finger's width
* and m the count.

.subckt ota inp inn outp outn ibias vdd vss

* first stage, low-threshold PMOS pair of long channel
XM1   d1    inp  tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=1     m=8
XM2   d2    inn  tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=1     m=8

* first-stage loads, their common mode held by two resistors
XM3   d1    g34  vss   vss  sky130_fd_pr__nfet_01v8      W=5    L=1     m=2
XM4   d2    g34  vss   vss  sky130_fd_pr__nfet_01v8      W=5    L=1     m=2
XRL1  d1    g34  vss   sky130_fd_pr__res_high_po_0p35    L=99
XRL2  d2    g34  vss   sky130_fd_pr__res_high_po_0p35    L=99

* second stage, mirrored from the loads at half their density, and Miller
* compensation
XM6   outp  d1   vss   vss  sky130_fd_pr__nfet_01v8      W=5    L=1     m=8
XM7   outn  d2   vss   vss  sky130_fd_pr__nfet_01v8      W=5    L=1     m=8
XCM1  d1    zp         sky130_fd_pr__cap_mim_m3_1        W=45   L=45
XCM2  d2    zn         sky130_fd_pr__cap_mim_m3_1        W=45   L=45
XRZ1  zp    outp vss   sky130_fd_pr__res_high_po_0p35    L=2
XRZ2  zn    outn vss   sky130_fd_pr__res_high_po_0p35    L=2

* CMFB sinks, which also pull outputs stuck high back down at start-up
XM8   outp  vcmfb vss  vss  sky130_fd_pr__nfet_01v8      W=5    L=1     m=1
XM9   outn  vcmfb vss  vss  sky130_fd_pr__nfet_01v8      W=5    L=1     m=1

* ----------------------------------------------------------------------
* Bias from ibias
* ----------------------------------------------------------------------

* NMOS mirror, 5 uA a finger, of the sinks' length
XMB0  ibias ibias vss  vss  sky130_fd_pr__nfet_01v8      W=1    L=3     m=2
XMB1  pb    ibias vss  vss  sky130_fd_pr__nfet_01v8      W=1    L=3     m=2

* level-shift sinks at the inputs. Each draws 30 uA through its Rf, so the
* outputs sit 0.28 V above the inputs and keep room to swing down. L is
* 3 um to bring their noise current down to about that of Rf.
XML1  inp   ibias vss  vss  sky130_fd_pr__nfet_01v8      W=1    L=3     m=6
XML2  inn   ibias vss  vss  sky130_fd_pr__nfet_01v8      W=1    L=3     m=6

* PMOS mirror, 5 uA a finger
XMQ0  pb    pb   vdd   vdd  sky130_fd_pr__pfet_01v8      W=5    L=0.35  m=2
XMQ1  tail  pb   vdd   vdd  sky130_fd_pr__pfet_01v8      W=5    L=0.35  m=8
XMQ2  outp  pb   vdd   vdd  sky130_fd_pr__pfet_01v8      W=5    L=0.35  m=24
XMQ3  outn  pb   vdd   vdd  sky130_fd_pr__pfet_01v8      W=5    L=0.35  m=24
XMQ4  ctail pb   vdd   vdd  sky130_fd_pr__pfet_01v8      W=5    L=0.35  m=2
XMQ5  vcmref pb  vdd   vdd  sky130_fd_pr__pfet_01v8      W=5    L=0.35  m=2

* common-mode reference, 10 uA into 78 kohm
XRCM  vcmref vss vss   sky130_fd_pr__res_high_po_0p35    L=77

* ----------------------------------------------------------------------
* Common-mode feedback to the output sinks
* ----------------------------------------------------------------------

XRC1  outp  cmo  vss   sky130_fd_pr__res_high_po_0p35    L=49
XRC2  outn  cmo  vss   sky130_fd_pr__res_high_po_0p35    L=49
XMC1  cd    cmo  ctail vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=1     m=1
XMC2  vcmfb vcmref ctail vdd sky130_fd_pr__pfet_01v8_lvt W=5    L=1     m=1
XMC3  cd    cd   vss   vss  sky130_fd_pr__nfet_01v8      W=1    L=2     m=1
XMC4  vcmfb cd   vss   vss  sky130_fd_pr__nfet_01v8      W=1    L=2     m=1
.ends ota
