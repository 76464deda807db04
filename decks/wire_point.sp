* Net point $point: $label
echo @@ point $point
$alters
tran $tstep $tstop 0 $tstep
meas tran t_in when v(step)=$v_in rise=1
meas tran ladder_mid when v($ladder)=$v_mid rise=1
meas tran ladder_first when v($ladder)=$v_first rise=1
meas tran ladder_second when v($ladder)=$v_second rise=1
meas tran ladder_delay trig v(step) val=$v_in rise=1 targ v($ladder) val=$v_mid rise=1
meas tran ladder_slew trig v($ladder) val=$v_first rise=1 targ v($ladder) val=$v_second rise=1
meas tran ladder_end find v($ladder) at=$t_end
meas tran pi_mid when v($pi)=$v_mid rise=1
meas tran pi_first when v($pi)=$v_first rise=1
meas tran pi_second when v($pi)=$v_second rise=1
meas tran pi_delay trig v(step) val=$v_in rise=1 targ v($pi) val=$v_mid rise=1
meas tran pi_slew trig v($pi) val=$v_first rise=1 targ v($pi) val=$v_second rise=1
meas tran pi_end find v($pi) at=$t_end

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
