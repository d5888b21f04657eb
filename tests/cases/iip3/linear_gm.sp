* ----------------------------------------------------------------------
* linear_gm.sp   linear Gm into the ideal passive mixer, false IM3
* ----------------------------------------------------------------------
* Tones of peak Vp at 100.1 and 100.13 MHz across the Gm input, LO 100 MHz, -37 dBm per tone,
* where P = 10 log10(Vp^2 / (2 x 50 ohm x 1 mW)).

.param pin = -37
.param period = 10n
.param vp  = {sqrt(2 * 50 * 1e-3 * pwr(10, pin / 10))}

V_tone1  rf   mid  SIN(0 {vp} 100.1MEG)
V_tone2  mid  0    SIN(0 {vp} 100.13MEG)

G_gm     0    gm   rf   0    0.01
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
wrdata iip3_m37.dat if_i if_q
quit
.endc

.end
