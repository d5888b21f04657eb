* ----------------------------------------------------------------------
* cubic_gm.sp   cubic Gm into the ideal passive mixer, two levels
* ----------------------------------------------------------------------
* Tones of peak Vp at 100.1 and 100.13 MHz across the Gm input, LO 100 MHz, -25 then -37 dBm
* per tone, where P = 10 log10(Vp^2 / (2 x 50 ohm x 1 mW)).

.param pin = -25
.param period = 10n
.param vp  = {sqrt(2 * 50 * 1e-3 * pwr(10, pin / 10))}
.param a1  = 0.01
.param a3  = -0.2

* The default reltol of 1e-3 reads IIP3 0.13 dB high at -37 dBm with this
* cubic source. 1e-5 removes that and costs no more time here.
.options reltol=1e-5

V_tone1  rf   mid  SIN(0 {vp} 100.1MEG)
V_tone2  mid  0    SIN(0 {vp} 100.13MEG)

B_gm     0    gm   I = {a1} * v(rf) + {a3} * v(rf) * v(rf) * v(rf)
X_mixer  gm   if_i_p if_i_n if_q_p if_q_n  passive_mixer

.include passive_mixer.spice
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* settling of 2 us, then exactly 100 us
tran 1n 102u 2u 0.3n
if time[length(time) - 1] < 101.99e-6
  echo the transient stopped before 102 us
  quit 1
end
linearize v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
wrdata iip3_m25.dat if_i if_q

alterparam pin = -37
reset
tran 1n 102u 2u 0.3n
if time[length(time) - 1] < 101.99e-6
  echo the transient stopped before 102 us
  quit 1
end
linearize v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
let if_i = v(if_i_p) - v(if_i_n)
let if_q = v(if_q_p) - v(if_q_n)
wrdata iip3_m37.dat if_i if_q
quit
.endc

.end
