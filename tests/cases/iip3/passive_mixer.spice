* ----------------------------------------------------------------------
* passive_mixer.spice   ideal 25 % switches and TIAs for IIP3 checks
* ----------------------------------------------------------------------

* The Gm current enters at gm and leaves through one switch at a time.
* The LO edges are 0.3 ps because an S switch flips at the first time
* point past its threshold. Inside 20 ps edges that instant wanders
* enough to leave false IM3 near -86 dBc at maximum steps of 0.2 to 0.3 ns.
.subckt passive_mixer gm if_i_p if_i_n if_q_p if_q_n
.param edge   = 0.3p
.param period = 10n
.param high   = {period / 4 - edge}

S_ip    gm     tia_i_p  lo_ip  0  ideal
S_qp    gm     tia_q_p  lo_qp  0  ideal
S_in    gm     tia_i_n  lo_in  0  ideal
S_qn    gm     tia_q_n  lo_qn  0  ideal
.model ideal sw vt=0.5 vh=0 ron=1 roff=1G

* LO phases I+, Q+, I-, Q-, each above 0.5 V for 2.5 ns, no overlap
V_ip    lo_ip  0  PULSE(0 1 0                {edge} {edge} {high} {period})
V_qp    lo_qp  0  PULSE(0 1 {period / 4}     {edge} {edge} {high} {period})
V_in    lo_in  0  PULSE(0 1 {period / 2}     {edge} {edge} {high} {period})
V_qn    lo_qn  0  PULSE(0 1 {3 * period / 4} {edge} {edge} {high} {period})

X_ip    tia_i_p  if_i_p  tia_half
X_in    tia_i_n  if_i_n  tia_half
X_qp    tia_q_p  if_q_p  tia_half
X_qn    tia_q_n  if_q_n  tia_half
.ends passive_mixer

* One side of a differential TIA, pole at 1 / (2 pi Rf Cf) = 1.59 MHz
.subckt tia_half in out
E_amp   out  0    0  in  1e5
R_f     in   out  5k
C_f     in   out  20p
.ends tia_half
