* Pin capacitance point $point: charge drawn from the input source over the swing
echo @@ point $point
$alters
tran $tstep $tstop
meas tran q_in integ i($source) from=0 to=$tstop
meas tran v_in_end find v($input) at=$t_end
meas tran v_end find v($output) at=$t_end

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
