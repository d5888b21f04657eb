* ----------------------------------------------------------------------
* bias.spice   mixer bias currents mirrored from iref
* ----------------------------------------------------------------------
* iref takes 10 uA into the pin. Each output sources 10 uA into the diode
* of the block it biases.

.subckt mixer_bias iref gm_ref tia_i_ref tia_q_ref vdd vss

* NMOS mirror, 5 uA a finger
XMB0  iref  iref vss   vss  sky130_fd_pr__nfet_01v8  W=1  L=1     m=2
XMB1  pb    iref vss   vss  sky130_fd_pr__nfet_01v8  W=1  L=1     m=2

* PMOS mirror, 5 uA a finger
XMQ0  pb    pb   vdd   vdd  sky130_fd_pr__pfet_01v8  W=5  L=0.35  m=2
XMQ1  gm_ref pb  vdd   vdd  sky130_fd_pr__pfet_01v8  W=5  L=0.35  m=2
XMQ2  tia_i_ref pb vdd vdd  sky130_fd_pr__pfet_01v8  W=5  L=0.35  m=2
XMQ3  tia_q_ref pb vdd vdd  sky130_fd_pr__pfet_01v8  W=5  L=0.35  m=2
.ends mixer_bias
