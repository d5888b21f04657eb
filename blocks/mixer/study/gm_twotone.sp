* ----------------------------------------------------------------------
* gm_twotone.sp   Gm stage into ideal switches and TIAs, two tones
* ----------------------------------------------------------------------
* Tones at 100.1 and 100.13 MHz, -25 then -37 dBm each, LO 100 MHz, 10 us of settling then 100 us.
* Each tone has peak differential amplitude a, so its power in dBm is 10 log10(a^2 / (2 x 50 ohm x 1 mW)).
.include models.spice
.include gm_stage.spice
.param pin=-25
.param a={sqrt(2*50*1e-3*10**(pin/10))}
.param rf=5k cf=80p cc=20p gon=0.1 tcm=0.5
.param period=10n

vdd   vdd   0     {vdd}
iref  vdd   iref  10u

* two tones, split into halves of the differential input
v1p   rf_p  t1p   sin(0 {a/2} 100.1e6)
v2p   t1p   0     sin(0 {a/2} 100.13e6)
v1n   rf_n  t1n   sin(0 {-a/2} 100.1e6)
v2n   t1n   0     sin(0 {-a/2} 100.13e6)
xgm   rf_p  rf_n  gm_p  gm_n  iref  vdd  0  gm_stage

* coupling to the quads
ccp   gm_p  sw_p  {cc}
ccn   gm_n  sw_n  {cc}

* 25% LO phases I+, Q+, I-, Q-, 2.45 ns on from mid-edge to mid-edge
vlo1  lo_ip 0  pulse(0 1 0     50p 50p 2.4n {period})
vlo2  lo_qp 0  pulse(0 1 2.5n  50p 50p 2.4n {period})
vlo3  lo_in 0  pulse(0 1 5n    50p 50p 2.4n {period})
vlo4  lo_qn 0  pulse(0 1 7.5n  50p 50p 2.4n {period})

* ideal switches as LO-controlled conductances
bi1   sw_p  ti_p  i = v(sw_p, ti_p) * {gon} * v(lo_ip)
bi2   sw_p  ti_n  i = v(sw_p, ti_n) * {gon} * v(lo_in)
bi3   sw_n  ti_n  i = v(sw_n, ti_n) * {gon} * v(lo_ip)
bi4   sw_n  ti_p  i = v(sw_n, ti_p) * {gon} * v(lo_in)
bq1   sw_p  tq_p  i = v(sw_p, tq_p) * {gon} * v(lo_qp)
bq2   sw_p  tq_n  i = v(sw_p, tq_n) * {gon} * v(lo_qn)
bq3   sw_n  tq_n  i = v(sw_n, tq_n) * {gon} * v(lo_qp)
bq4   sw_n  tq_p  i = v(sw_n, tq_p) * {gon} * v(lo_qn)

* ideal TIAs, inputs held at tcm
ei_p  oi_p  0  tcm  ti_p  1e5
ei_n  oi_n  0  tcm  ti_n  1e5
eq_p  oq_p  0  tcm  tq_p  1e5
eq_n  oq_n  0  tcm  tq_n  1e5
vtcm  tcm   0  {tcm}
rfi1  ti_p  oi_p  {rf}
cfi1  ti_p  oi_p  {cf}
rfi2  ti_n  oi_n  {rf}
cfi2  ti_n  oi_n  {cf}
rfq1  tq_p  oq_p  {rf}
cfq1  tq_p  oq_p  {cf}
rfq2  tq_n  oq_n  {rf}
cfq2  tq_n  oq_n  {cf}

.save v(oi_p) v(oi_n) v(oq_p) v(oq_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 110u 10u 0.3n
if time[length(time) - 1] < 109.99e-6
  echo two_tone: the transient stopped before 110 us
  quit 1
end
let if_i = v(oi_p) - v(oi_n)
let if_q = v(oq_p) - v(oq_n)
linearize if_i if_q
wrdata iip3_m25.dat if_i if_q

alterparam pin = -37
reset
tran 0.25n 110u 10u 0.3n
if time[length(time) - 1] < 109.99e-6
  echo two_tone: the transient stopped before 110 us
  quit 1
end
let if_i = v(oi_p) - v(oi_n)
let if_q = v(oq_p) - v(oq_n)
linearize if_i if_q
wrdata iip3_m37.dat if_i if_q
.endc
.end
