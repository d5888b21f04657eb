* ----------------------------------------------------------------------
* iip3.sp   in-band IIP3 of mixer_core from a coherent two-tone FFT
* ----------------------------------------------------------------------
* Tones at 100.1 and 100.13 MHz, -25 dBm each, LO 100 MHz, 500 LO periods of settling, then exactly
* 100 us, so the tones and the products at 40, 70, 160 and 190 kHz fall on bins.
* Each tone has peak differential amplitude a, with its power 10 log10(a^2 / (2 x 50 ohm x 1 mW)) in dBm.
* The quad gates take the LO envelope's largest gap (160 ps between 50 % crossings) and longest edge
* (160 ps, 10 to 90 %) as logistic edges of B sources, which set no breakpoints. With trtol 1000
* every step is then the step cap, a fixed grid that divides the 2.5 ns between gates (DR-43).
* Every corner runs a 0.1 ns grid at reltol 1e-4. It is the cheapest setting whose figures clear
* their rows' limits plus its band at tt and ff_cold, and at ss_hot, where no setting read clears,
* the one of smaller band (REDPAL Architecture, section 5.5). The settings and their bands are in
* FM I/Q Passive Mixer Design Note, section 5.8.
* The deck prints its grid step, its reltol and its accepted time points against the grid's count,
* since a grid that ngspice cuts reads low unseen (DR-49).

.param pin=-25
.param a={sqrt(2*50*1e-3*10**(pin/10))}
.param period=10n gap=160p edge=160p
.param tau={edge/(2*ln(9))}
.param on={period/4-gap}

vdd   vdd   0     {vdd}
iref  vdd   iref  10u

* two tones, split into halves of the differential input
vcm   v_cm  0     0.9
v1p   rf_p  t_p   sin(0 {a/2} 100.1e6)
v2p   t_p   v_cm  sin(0 {a/2} 100.13e6)
v1n   rf_n  t_n   sin(0 {-a/2} 100.1e6)
v2n   t_n   v_cm  sin(0 {-a/2} 100.13e6)

* LO phases I+, Q+, I-, Q-, centred a quarter period apart. Each runs in x from -period/2 to
* period/2 about its centre, so the wrap falls where both logistic terms are below 1e-40.
bip   lo_ip 0  v = {vdd} * (1/(1+exp(-((time-1*{period/8}) - {period}*floor((time-1*{period/8})/{period}+0.5) + {on/2})/{tau})) - 1/(1+exp(-((time-1*{period/8}) - {period}*floor((time-1*{period/8})/{period}+0.5) - {on/2})/{tau})))
bqp   lo_qp 0  v = {vdd} * (1/(1+exp(-((time-3*{period/8}) - {period}*floor((time-3*{period/8})/{period}+0.5) + {on/2})/{tau})) - 1/(1+exp(-((time-3*{period/8}) - {period}*floor((time-3*{period/8})/{period}+0.5) - {on/2})/{tau})))
bin   lo_in 0  v = {vdd} * (1/(1+exp(-((time-5*{period/8}) - {period}*floor((time-5*{period/8})/{period}+0.5) + {on/2})/{tau})) - 1/(1+exp(-((time-5*{period/8}) - {period}*floor((time-5*{period/8})/{period}+0.5) - {on/2})/{tau})))
bqn   lo_qn 0  v = {vdd} * (1/(1+exp(-((time-7*{period/8}) - {period}*floor((time-7*{period/8})/{period}+0.5) + {on/2})/{tau})) - 1/(1+exp(-((time-7*{period/8}) - {period}*floor((time-7*{period/8})/{period}+0.5) - {on/2})/{tau})))

xcore rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+     if_i_p if_i_n if_q_p if_q_n iref vdd 0 mixer_core

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The tran line gives the grid itself, since ngspice cuts a substituted
* number to six digits and the grid would then slip against the LO.
let grid_step = 0.1e-9
let tolerance = 1e-4
option trtol=1000 reltol=1e-4
tran 0.2n 105u 5u 0.1n
if time[length(time) - 1] < 104.99e-6
  echo iip3: the transient stopped before 105 us
  quit 1
end
let points = length(time)
let grid_points = floor((time[length(time) - 1] - time[0]) / grid_step + 1.5)
let extra_points = points - grid_points
print grid_step
print tolerance
print points
print extra_points
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
linearize if_i if_q
wrdata iip3.dat if_i if_q
.endc
.end
