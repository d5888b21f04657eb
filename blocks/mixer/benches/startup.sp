* ----------------------------------------------------------------------
* startup.sp   start-up of the mixer_core TIAs from three power-up cases
* ----------------------------------------------------------------------
* No RF tone; LO running. Three cases of 1000 LO periods each: VDD ramped before iref, iref before
* VDD, and a start with every TIA input and output held at VDD for the first 100 LO periods.
* Printed per path and case is the TIA output common-mode error against its own reference, in mV.
* Input power is referred to 50 ohm where a tone is applied; this bench applies none.

.param case=1
.param period=10n ramp=200p on=2.4n
.param t_vdd={case == 2 ? 2u : 0}
.param t_ref={case == 1 ? 2u : 0}
.param hold={case == 3 ? 1 : 0}
.param up={case == 3 ? 1 : 0}

* Case 3 starts with VDD and iref already up, so the held nodes sit at VDD
vdd   vdd   0     pwl(0 {up * vdd} {t_vdd} {up * vdd} {t_vdd + 1u} {vdd})
iref  vdd   iref  pwl(0 {up * 10u} {t_ref} {up * 10u} {t_ref + 1u} 10u)

* quiet RF inputs at mid supply
vcm   rf_p  0     0.9
vcn   rf_n  0     0.9

* LO phases I+, Q+, I-, Q-
vip   lo_ip 0  pulse(0 {vdd} 0            {ramp} {ramp} {on} {period})
vqp   lo_qp 0  pulse(0 {vdd} {period/4}   {ramp} {ramp} {on} {period})
vin   lo_in 0  pulse(0 {vdd} {period/2}   {ramp} {ramp} {on} {period})
vqn   lo_qn 0  pulse(0 {vdd} {3*period/4} {ramp} {ramp} {on} {period})

xcore rf_p rf_n lo_ip lo_in lo_qp lo_qn dcoc_i_p dcoc_i_n dcoc_q_p dcoc_q_n
+     if_i_p if_i_n if_q_p if_q_n iref vdd 0 mixer_core

* the held start: switches to VDD, open after 100 LO periods
vhold hold  0     pwl(0 {hold} 1u {hold} 1.001u 0)
shp1  dcoc_i_p vdd hold 0 held
shn1  dcoc_i_n vdd hold 0 held
shp2  dcoc_q_p vdd hold 0 held
shn2  dcoc_q_n vdd hold 0 held
shp3  if_i_p   vdd hold 0 held
shn3  if_i_n   vdd hold 0 held
shp4  if_q_p   vdd hold 0 held
shn4  if_q_n   vdd hold 0 held
.model held sw vt=0.5 vh=0.1 ron=10 roff=1e12

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(xcore.xti.xota.vcmref) v(xcore.xtq.xota.vcmref)

.control
set num_threads=1
foreach run 1 2 3
  alterparam case = $run
  reset
  tran 0.5n 10u 0 0.5n
  if time[length(time) - 1] < 9.99e-6
    echo startup: the transient stopped before 10 us
    quit 1
  end
  let cm_i = (v(if_i_p) + v(if_i_n)) / 2 - v(xcore.xti.xota.vcmref)
  let cm_q = (v(if_q_p) + v(if_q_n)) / 2 - v(xcore.xtq.xota.vcmref)
  let cm_error_mv = 1000 * abs(cm_i[length(cm_i) - 1])
  print cm_error_mv
  let cm_error_mv = 1000 * abs(cm_q[length(cm_q) - 1])
  print cm_error_mv
end
.endc
.end
