* Arc point $point: 50% delay and output slew
echo @@ point $point
$alters
tran $tstep $tstop
meas tran t_in when v($input)=$v_in $input_edge=1
meas tran t_mid when v($output)=$v_mid $output_edge=1
meas tran t_first when v($output)=$v_first $output_edge=1
meas tran t_second when v($output)=$v_second $output_edge=1
meas tran v_end find v($output) at=$t_end

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
