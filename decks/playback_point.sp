* Played-back point $point: $label
echo @@ point $point
alter @vstep[pwl] = $pwl
alter rdrive = $resistance
alter cload = $load
tran $tstep $tstop 0 $tstep
meas tran t_step when v(step)=0.5 rise=1
meas tran t_out when v(out)=0.5 rise=1
meas tran v_end find v(out) at=$t_end

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
