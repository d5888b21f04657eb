* ----------------------------------------------------------------------
* bw.sp   IF -3 dB bandwidth of mixer_core from a coherent multitone
* ----------------------------------------------------------------------
* Fourteen tones at 100 MHz plus 50 to 1000 kHz, -48 dBm each, LO 100 MHz, 500 LO periods of
* settling then one 20 us window, on which every offset falls on a bin.
* Each tone has peak differential amplitude a, with its power 10 log10(a^2 / (2 x 50 ohm x 1 mW)) in dBm.
* The quad gates take the LO envelope's smallest gap (20 ps) and longest edge (160 ps, 10 to 90 %).
* bw_post.py finds the -3 dB point against the largest tone gain, the lowest offset's (DR-6).
* The step is capped at 0.3 ns, which read 328.23 kHz at ss_hot against 328.36 kHz at 0.1 ns.
* bypass=1 moved the bandwidth by 0.17 % at most over the corners and saved 17 to 23 % of the time.

.param pin=-48
.param a={sqrt(2*50*1e-3*10**(pin/10))}
.param period=10n gap=20p edge=160p
.param ramp={edge/0.8}
.param on={period/4-gap}

vdd   vdd   0     {vdd}
iref  vdd   iref  10u

* the tones, split into halves of the differential input
vcm   v_cm  0     0.9
brp   rf_p  v_cm  v = {a/2} * (
+   sin(2*pi*100050000*time+0.00) +
+   sin(2*pi*100100000*time+0.37) +
+   sin(2*pi*100150000*time+0.74) +
+   sin(2*pi*100200000*time+1.11) +
+   sin(2*pi*100250000*time+1.48) +
+   sin(2*pi*100300000*time+1.85) +
+   sin(2*pi*100350000*time+2.22) +
+   sin(2*pi*100400000*time+2.59) +
+   sin(2*pi*100450000*time+2.96) +
+   sin(2*pi*100500000*time+3.33) +
+   sin(2*pi*100600000*time+3.70) +
+   sin(2*pi*100700000*time+4.07) +
+   sin(2*pi*100800000*time+4.44) +
+   sin(2*pi*101000000*time+4.81))
brn   rf_n  v_cm  v = {-a/2} * (
+   sin(2*pi*100050000*time+0.00) +
+   sin(2*pi*100100000*time+0.37) +
+   sin(2*pi*100150000*time+0.74) +
+   sin(2*pi*100200000*time+1.11) +
+   sin(2*pi*100250000*time+1.48) +
+   sin(2*pi*100300000*time+1.85) +
+   sin(2*pi*100350000*time+2.22) +
+   sin(2*pi*100400000*time+2.59) +
+   sin(2*pi*100450000*time+2.96) +
+   sin(2*pi*100500000*time+3.33) +
+   sin(2*pi*100600000*time+3.70) +
+   sin(2*pi*100700000*time+4.07) +
+   sin(2*pi*100800000*time+4.44) +
+   sin(2*pi*101000000*time+4.81))

* LO phases I+, Q+, I-, Q-, centred a quarter period apart
vip   lo_ip 0  pulse(0 {vdd} {period/8-on/2-ramp/2}   {ramp} {ramp} {on-ramp} {period})
vqp   lo_qp 0  pulse(0 {vdd} {3*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vin   lo_in 0  pulse(0 {vdd} {5*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})
vqn   lo_qn 0  pulse(0 {vdd} {7*period/8-on/2-ramp/2} {ramp} {ramp} {on-ramp} {period})

xcore rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+     if_i_p if_i_n if_q_p if_q_n iref vdd 0 mixer_core

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set num_threads=1
option bypass=1
set wr_singlescale
set wr_vecnames
tran 0.25n 25u 5u 0.3n
if time[length(time) - 1] < 24.99e-6
  echo bw: the transient stopped before 25 us
  quit 1
end
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
linearize if_i if_q
wrdata bw.dat if_i if_q
.endc
.end
