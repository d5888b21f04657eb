* ----------------------------------------------------------------------
* mixer_core.spice   Gm stage, quads, TIAs and bias of the mixer
* ----------------------------------------------------------------------
* The quad gates and the TIA inputs are ports. The gates fire in the
* order I+, Q+, I-, Q-, so Q leads I by 90 degrees for RF above LO.

.subckt mixer_core rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+ if_i_p if_i_n if_q_p if_q_n iref vdd vss
XBIAS iref  gm_ref tia_i_ref tia_q_ref vdd vss  mixer_bias
XGM   rf_p  rf_n  gm_p  gm_n  gm_ref vdd vss     gm_stage

* Cc, 20 pF each, top plates on the Gm outputs
XCCP  gm_p  sw_p       sky130_fd_pr__cap_mim_m3_1  W=100  L=100
XCCN  gm_n  sw_n       sky130_fd_pr__cap_mim_m3_1  W=100  L=100

* quads and TIAs, I then Q
XQI   sw_p  sw_n  lo_ip lo_in dcoc_i_p dcoc_i_n vss  quad
XQQ   sw_p  sw_n  lo_qp lo_qn dcoc_q_p dcoc_q_n vss  quad
XTI   dcoc_i_p dcoc_i_n if_i_p if_i_n tia_i_ref vdd vss  tia
XTQ   dcoc_q_p dcoc_q_n if_q_p if_q_n tia_q_ref vdd vss  tia
.ends mixer_core
