* ----------------------------------------------------------------------
* conv.sp   conversion gain, I/Q imbalance and I/Q order of mixer_core
* ----------------------------------------------------------------------
* One tone at 100.1 MHz of -40 dBm, LO 100 MHz, 500 LO periods of settling then one 10 us IF period.
* The tone has peak differential amplitude a, with its power 10 log10(a^2 / (2 x 50 ohm x 1 mW)) in dBm.
* The quad gates take the LO envelope at its smallest gap (20 ps) and its longest edge (160 ps from
* 10 to 90 %), with the I phases 25 ps shorter than the Q phases, the envelope's largest difference.
* The step is capped at 0.3 ns, which read 21.474 dB at tt on the I path against 21.49 dB at 0.1 ns.
* bypass=1 moved the gain by 0.013 dB at most over the corners and saved 6 to 25 % of the time.

.param pin=-40
.param a={sqrt(2*50*1e-3*10**(pin/10))}
.param period=10n gap=20p edge=160p skew=25p
.param ramp={edge/0.8}
.param on_q={period/4-gap+skew/2}
.param on_i={on_q-skew}

vdd   vdd   0     {vdd}
iref  vdd   iref  10u
vamp  v_a   0     {a}

* the tone, split into halves of the differential input
vcm   v_cm  0     0.9
vrp   rf_p  v_cm  sin(0 {a/2} 100.1e6)
vrn   rf_n  v_cm  sin(0 {-a/2} 100.1e6)

* LO phases I+, Q+, I-, Q-, centred a quarter period apart
vip   lo_ip 0  pulse(0 {vdd} {period/8-on_i/2-ramp/2}   {ramp} {ramp} {on_i-ramp} {period})
vqp   lo_qp 0  pulse(0 {vdd} {3*period/8-on_q/2-ramp/2} {ramp} {ramp} {on_q-ramp} {period})
vin   lo_in 0  pulse(0 {vdd} {5*period/8-on_i/2-ramp/2} {ramp} {ramp} {on_i-ramp} {period})
vqn   lo_qn 0  pulse(0 {vdd} {7*period/8-on_q/2-ramp/2} {ramp} {ramp} {on_q-ramp} {period})

xcore rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+     if_i_p if_i_n if_q_p if_q_n iref vdd 0 mixer_core

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(v_a)

.control
set num_threads=1
option bypass=1
tran 0.25n 15u 5u 0.3n
if time[length(time) - 1] < 14.99e-6
  echo conv: the transient stopped before 15 us
  quit 1
end
linearize v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(v_a)

* one 10 us IF period, a single DFT bin at 100 kHz
let w = 2 * pi * 100e3
let x_i = v(if_i_p) - v(if_i_n)
let x_q = v(if_q_p) - v(if_q_n)
let z_i = mean(x_i * cos(w * time)) + j(mean(x_i * sin(w * time)))
let z_q = mean(x_q * cos(w * time)) + j(mean(x_q * sin(w * time)))
let tone = mean(v(v_a))

let gain_i = 20 * log10(2 * mag(z_i) / tone)
let gain_q = 20 * log10(2 * mag(z_q) / tone)
let gain_db = gain_i
print gain_db
let gain_db = gain_q
print gain_db
let iq_imbalance_db = abs(gain_i - gain_q)
print iq_imbalance_db

* Q leads I for RF above LO; the lead is wrapped into -180 to 180 degrees
let lead = (ph(z_i) - ph(z_q)) * 180 / pi
let q_lead_deg = lead - 360 * floor((lead + 180) / 360)
print q_lead_deg
.endc
.end
