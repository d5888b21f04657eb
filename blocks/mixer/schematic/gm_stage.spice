* ----------------------------------------------------------------------
* gm_stage.spice   complementary Gm stage with gm'' cancellation
* ----------------------------------------------------------------------
* Each kit device is given per finger, W being one finger's width and m
* the finger count, since extraction gives one device per finger.

.subckt gm_stage rf_p rf_n out_p out_n iref vdd vss

* main devices in saturation, their drains held by the cascodes
XMN1  sn_p  gn_p vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=8
XMN2  sn_n  gn_n vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=8
XMP1  sp_p  gp_p vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=6
XMP2  sp_n  gp_n vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=6

* cascodes, which raise the output resistance well above Rf (DR-32)
XMN9  out_p vcn  sn_p  vss  sky130_fd_pr__nfet_01v8  W=3    L=0.5   m=8
XMN10 out_n vcn  sn_n  vss  sky130_fd_pr__nfet_01v8  W=3    L=0.5   m=8
XMP9  out_p vbp  sp_p  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=0.35  m=15
XMP10 out_n vbp  sp_n  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=0.35  m=15

* auxiliary devices near threshold, their Vds held low by the limiters
XMN3  xn_p  an_p vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=16
XMN4  xn_n  an_n vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=16
XMP3  xp_p  ap_p vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1
XMP4  xp_n  ap_n vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1

* CMFB current sources, kept off the signal gates and under the PMOS cascodes
XMP7  sp_p  vcm  vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=4
XMP8  sp_n  vcm  vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=4

* Vds limiters of the auxiliary devices
XMN5  out_p vln  xn_p  vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=16
XMN6  out_n vln  xn_n  vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=16
XMP5  out_p vlp  xp_p  vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1
XMP6  out_n vlp  xp_n  vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1

* input coupling, NMOS and PMOS gates biased apart
XCNP  gn_p  rf_p       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XCNN  gn_n  rf_n       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XCPP  gp_p  rf_p       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XCPN  gp_n  rf_n       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XRNP  gn_p  vbn  vss   sky130_fd_pr__res_high_po_0p35 L=99
XRNN  gn_n  vbn  vss   sky130_fd_pr__res_high_po_0p35 L=99
XRPP  gp_p  vbp  vss   sky130_fd_pr__res_high_po_0p35 L=99
XRPN  gp_n  vbp  vss   sky130_fd_pr__res_high_po_0p35 L=99
XCAP  an_p  rf_p       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XCAN  an_n  rf_n       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XCBP  ap_p  rf_p       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XCBN  ap_n  rf_n       sky130_fd_pr__cap_mim_m3_1    W=31.5 L=31.5
XRAP  an_p  van  vss   sky130_fd_pr__res_high_po_0p35 L=99
XRAN  an_n  van  vss   sky130_fd_pr__res_high_po_0p35 L=99
XRBP  ap_p  vap  vss   sky130_fd_pr__res_high_po_0p35 L=99
XRBN  ap_n  vap  vss   sky130_fd_pr__res_high_po_0p35 L=99

* ----------------------------------------------------------------------
* Bias from iref
* ----------------------------------------------------------------------

* NMOS mirror, 5 uA a finger
XMB0  iref  iref vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=1     m=2
XMB1  pb    iref vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=1     m=2
XMB2  vlp   iref vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=1     m=2
XMB3  tail  iref vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=1     m=4
XMB4  vap   iref vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=1     m=2
XMB5  vbp   iref vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=1     m=4

* PMOS mirror, 5 uA a finger
XMQ0  pb    pb   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.35  m=2
XMQ1  vcn   pb   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.35  m=4
XMQ2  vln   pb   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.35  m=1
XMQ3  van   pb   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.35  m=1

* main replicas, one finger of Mn1 and of Mp1 under a cascode replica. The
* replica current through XRCN sets the NMOS cascode gate 0.4 V above the
* replica's own. The PMOS cascodes are low-threshold devices that share
* the replica's gate, since a pfet_01v8 cascode needs more Vsg than a
* 1.62 V supply leaves at the slow-cold crossing. Each main device keeps
* 0.3 to 0.45 V of Vds over the corners, and its replica sees the same.
XRCN  vcn   vbn  vss   sky130_fd_pr__res_high_po_0p35 L=21
XMNC  vbn   vcn  xr    vss  sky130_fd_pr__nfet_01v8  W=3    L=0.5   m=1
XMNR  xr    vbn  vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=1
XMPC  vbp   vbp  yr    vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=0.35  m=2
XMPR  yr    vbp  vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1

* auxiliary gate replicas, near threshold
XMNG  van   van  vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=8
XMPG  vap   vap  vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=8

* limiter replicas of the auxiliary branches
XMNA  xnr   van  vss   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=16
XMNL  vln   vln  xnr   vss  sky130_fd_pr__nfet_01v8  W=1    L=0.15  m=16
XMPA  xpr   vap  vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=16
XMPL  vlp   vlp  xpr   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=16

* ----------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------

XRSP  out_p cm   vss   sky130_fd_pr__res_high_po_0p35 L=99
XRSN  out_n cm   vss   sky130_fd_pr__res_high_po_0p35 L=99
XRST  vdd   cm   vss   sky130_fd_pr__res_high_po_0p35 L=99
XRSU  vdd   cm   vss   sky130_fd_pr__res_high_po_0p35 L=99
XRR1  vdd   vref vss   sky130_fd_pr__res_high_po_0p35 L=49
XRR2  vref  r2   vss   sky130_fd_pr__res_high_po_0p35 L=49
XRR3  r2    r3   vss   sky130_fd_pr__res_high_po_0p35 L=49
XRR4  r3    vss  vss   sky130_fd_pr__res_high_po_0p35 L=49
XMC1  ca    cm   tail  vss  sky130_fd_pr__nfet_01v8  W=4    L=0.5   m=1
XMC2  vcm   vref tail  vss  sky130_fd_pr__nfet_01v8  W=4    L=0.5   m=1
XMC3  ca    ca   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1
XMC4  vcm   ca   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5    L=0.15  m=1
XCC   vcm   vdd        sky130_fd_pr__cap_mim_m3_1    W=20   L=20
.ends gm_stage
