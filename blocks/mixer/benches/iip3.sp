* ----------------------------------------------------------------------
* iip3.sp   in-band IIP3 of mixer_core from a coherent two-tone FFT
* ----------------------------------------------------------------------
* Tones at 100.1 and 100.13 MHz, -25 dBm each, LO 100 MHz, 500 LO periods of settling and then
* exactly 100 us, so 70, 100, 130 and 160 kHz fall on bins. At tt, told apart by its 1.8 V supply,
* the same run repeats at -37 dBm (DR-21, DR-26), and the other corners take that level outside CI.
* Each tone has peak differential amplitude a, with its power 10 log10(a^2 / (2 x 50 ohm x 1 mW)) in dBm.
* The quad gates take the LO envelope's largest gap (160 ps) and longest edge (160 ps, 10 to 90 %).
* The step is capped at 0.3 ns (DR-7). With the default tolerance this core shows false IM3 near
* -71 dBc that falls with the step, which caps the -25 dBm level near +10.5 dBm. The -37 dBm level
* runs with reltol 1e-4, where the false products fall to near -85 dBc and cap it near +5.5 dBm.
* iip3_post.py prints the lower of the levels that ran.

.param pin=-25
.param a={sqrt(2*50*1e-3*10**(pin/10))}
.param period=10n gap=160p edge=160p
.param ramp={edge/0.8}
.param on={period/4-gap}

vdd   vdd   0     {vdd}
iref  vdd   iref  10u

* two tones, split into halves of the differential input
vcm   v_cm  0     0.9
v1p   rf_p  t_p   sin(0 {a/2} 100.1e6)
v2p   t_p   v_cm  sin(0 {a/2} 100.13e6)
v1n   rf_n  t_n   sin(0 {-a/2} 100.1e6)
v2n   t_n   v_cm  sin(0 {-a/2} 100.13e6)

* LO phases I+, Q+, I-, Q-, centred a quarter period apart
vip   lo_ip 0  pulse(0 {vdd} {period/8-on/2-ramp/2}   {ramp} {ramp} {on-ramp} {period})
vqp   lo_qp 0  pulse(0 {vdd} {3*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vin   lo_in 0  pulse(0 {vdd} {5*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vqn   lo_qn 0  pulse(0 {vdd} {7*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})

xcore rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+     if_i_p if_i_n if_q_p if_q_n iref vdd 0 mixer_core

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 105u 5u 0.3n
if time[length(time) - 1] < 104.99e-6
  echo iip3: the transient stopped before 105 us
  quit 1
end
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
linearize if_i if_q
wrdata iip3_m25.dat if_i if_q

* second level at tt only, with a tighter tolerance
if supply > 1.799 & supply < 1.801
  alterparam pin = -37
  reset
  option reltol=1e-4
  tran 0.25n 105u 5u 0.3n
  if time[length(time) - 1] < 104.99e-6
    echo iip3: the transient stopped before 105 us
    quit 1
  end
  let if_i = v(if_i_p) - v(if_i_n)
  let if_q = v(if_q_p) - v(if_q_n)
  linearize if_i if_q
  wrdata iip3_m37.dat if_i if_q
end
.endc
.end
