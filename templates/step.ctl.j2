* input steps from the held point of pass 2, fg free
* Current tolerances far below the tens of fA that balance on a free fg.
let itun_q = @Btun[i]
echo "step_itun_q_a = $&itun_q"
option abstol={{ step.abstol }} reltol={{ step.reltol }} chgtol={{ step.chgtol }}
tran {{ step.tstep }} {{ step.end }} 0 {{ step.tmax }}
set wr_singlescale
set wr_vecnames
wrdata step.dat v(out) v(in)
echo "step_vinj_v = {{ '%.6g' % model.vinj }}"
echo "step_itun0_a = {{ '%.6g' % model.itun0 }}"
echo "step_c1_drawn_f = {{ '%.6g' % step.c1 }}"
echo "step_c2_drawn_f = {{ '%.6g' % step.c2 }}"
echo "step_up_s = {{ step.up }}"
echo "step_down_s = {{ step.down }}"
echo "step_end_s = {{ step.end }}"
echo "step_settle_s = {{ step.settle }}"
meas tran out_before find v(out) at={{ step.up }}
meas tran out_after find v(out) at={{ step.measured }}
let step_gain = abs(out_after - out_before) / {{ step.size }}
let gain_db = 20 * log10(step_gain)
echo "gain_db = $&gain_db"
meas tran out_uncharged find v(out) at={{ step.charge_on }}
meas tran out_charged find v(out) at={{ step.charged }}
let c2_eff = {{ step.charge }} / abs(out_uncharged - out_charged)
let c1_eff = c2_eff * step_gain
echo "step_c2_eff_f = $&c2_eff"
echo "step_c1_f = $&c1_eff"
