* Rendered point blocks, written by tests/cases/rendered_points.py from ngspice.Bench; do not edit
* Arc point a0: 50% delay and output slew
echo @@ point a0
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.858594e-12 1.543438e-09
meas tran t_in when v(a)=7.200000e-01 rise=1
meas tran t_mid when v(y)=9.900000e-01 fall=1
meas tran t_first when v(y)=1.260000e+00 fall=1
meas tran t_second when v(y)=3.600000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 1.543438e-09
meas tran t_in when v(a)=7.200000e-01 rise=1
meas tran t_mid when v(y)=9.900000e-01 fall=1
meas tran t_first when v(y)=1.260000e+00 fall=1
meas tran t_second when v(y)=3.600000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 7.608594e-12 3.043438e-09
meas tran t_in when v(a)=7.200000e-01 rise=1
meas tran t_mid when v(y)=8.100000e-01 rise=1
meas tran t_first when v(y)=1.800000e-01 rise=1
meas tran t_second when v(y)=1.620000e+00 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 3.043438e-09
meas tran t_in when v(a)=7.200000e-01 rise=1
meas tran t_mid when v(y)=8.100000e-01 rise=1
meas tran t_first when v(y)=1.800000e-01 rise=1
meas tran t_second when v(y)=1.620000e+00 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.514375e-11 6.057500e-09
meas tran t_in when v(a)=1.080000e+00 fall=1
meas tran t_mid when v(y)=8.100000e-01 rise=1
meas tran t_first when v(y)=1.800000e-01 rise=1
meas tran t_second when v(y)=1.620000e+00 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 6.057500e-09
meas tran t_in when v(a)=1.080000e+00 fall=1
meas tran t_mid when v(y)=8.100000e-01 rise=1
meas tran t_first when v(y)=1.800000e-01 rise=1
meas tran t_second when v(y)=1.620000e+00 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.893750e-12 1.557500e-09
meas tran t_in when v(a)=1.080000e+00 fall=1
meas tran t_mid when v(y)=9.900000e-01 fall=1
meas tran t_first when v(y)=1.260000e+00 fall=1
meas tran t_second when v(y)=3.600000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 1.557500e-09
meas tran t_in when v(a)=1.080000e+00 fall=1
meas tran t_mid when v(y)=9.900000e-01 fall=1
meas tran t_first when v(y)=1.260000e+00 fall=1
meas tran t_second when v(y)=3.600000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Pin capacitance point c4: charge drawn from the input source over the swing
echo @@ point c4
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 7.000000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 5.000000e-16
tran 5.175000e-12 2.070000e-09
meas tran q_in integ i(vin_b) from=0 to=2.070000e-09
meas tran v_in_end find v(b) at=2.067930e-09
meas tran v_end find v(y) at=2.067930e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Pin capacitance point c4: charge drawn from the input source over the swing
echo @@ point c4
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 7.000000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 5.000000e-16
tran 1.000000e-12 2.070000e-09
meas tran q_in integ i(vin_b) from=0 to=2.070000e-09
meas tran v_in_end find v(b) at=2.067930e-09
meas tran v_end find v(y) at=2.067930e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
option temp=-55
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 1.800000e+00
alter vsupply_vpwr dc = 1.800000e+00
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.858594e-12 1.543438e-09
meas tran t_in when v(a)=7.200000e-01 rise=1
meas tran t_mid when v(y)=9.900000e-01 fall=1
meas tran t_first when v(y)=1.260000e+00 fall=1
meas tran t_second when v(y)=3.600000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
option temp=-55
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 1.800000e+00
alter vsupply_vpwr dc = 1.800000e+00
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 7.608594e-12 3.043438e-09
meas tran t_in when v(a)=7.200000e-01 rise=1
meas tran t_mid when v(y)=8.100000e-01 rise=1
meas tran t_first when v(y)=1.800000e-01 rise=1
meas tran t_second when v(y)=1.620000e+00 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
option temp=-55
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 1.800000e+00
alter vsupply_vpwr dc = 1.800000e+00
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.514375e-11 6.057500e-09
meas tran t_in when v(a)=1.080000e+00 fall=1
meas tran t_mid when v(y)=8.100000e-01 rise=1
meas tran t_first when v(y)=1.800000e-01 rise=1
meas tran t_second when v(y)=1.620000e+00 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
option temp=-55
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 1.800000e+00
alter vsupply_vpwr dc = 1.800000e+00
alter @vin_a[pwl] = [ 0.000000e+00 1.800000e+00 2.000000e-11 1.800000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 1.800000e+00 1.000000e+00 1.800000e+00 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.893750e-12 1.557500e-09
meas tran t_in when v(a)=1.080000e+00 fall=1
meas tran t_mid when v(y)=9.900000e-01 fall=1
meas tran t_first when v(y)=1.260000e+00 fall=1
meas tran t_second when v(y)=3.600000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
option temp=150
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 6.500000e-01
alter vsupply_vpwr dc = 6.500000e-01
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_b[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.858594e-12 1.543438e-09
meas tran t_in when v(a)=2.600000e-01 rise=1
meas tran t_mid when v(y)=3.575000e-01 fall=1
meas tran t_first when v(y)=4.550000e-01 fall=1
meas tran t_second when v(y)=1.300000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
option temp=150
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 6.500000e-01
alter vsupply_vpwr dc = 6.500000e-01
alter @vin_a[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_b[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 7.608594e-12 3.043438e-09
meas tran t_in when v(a)=2.600000e-01 rise=1
meas tran t_mid when v(y)=2.925000e-01 rise=1
meas tran t_first when v(y)=6.500000e-02 rise=1
meas tran t_second when v(y)=5.850000e-01 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
option temp=150
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 6.500000e-01
alter vsupply_vpwr dc = 6.500000e-01
alter @vin_a[pwl] = [ 0.000000e+00 6.500000e-01 2.000000e-11 6.500000e-01 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.514375e-11 6.057500e-09
meas tran t_in when v(a)=3.900000e-01 fall=1
meas tran t_mid when v(y)=2.925000e-01 rise=1
meas tran t_first when v(y)=6.500000e-02 rise=1
meas tran t_second when v(y)=5.850000e-01 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
option temp=150
alter vsupply_vgnd dc = 0.000000e+00
alter vsupply_vnb dc = 0.000000e+00
alter vsupply_vpb dc = 6.500000e-01
alter vsupply_vpwr dc = 6.500000e-01
alter @vin_a[pwl] = [ 0.000000e+00 6.500000e-01 2.000000e-11 6.500000e-01 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_c[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.893750e-12 1.557500e-09
meas tran t_in when v(a)=3.900000e-01 fall=1
meas tran t_mid when v(y)=3.575000e-01 fall=1
meas tran t_first when v(y)=4.550000e-01 fall=1
meas tran t_second when v(y)=1.300000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.858594e-12 1.543438e-09
meas tran t_in when v(a1)=4.320000e-01 rise=1
meas tran t_mid when v(y)=5.940000e-01 fall=1
meas tran t_first when v(y)=7.560000e-01 fall=1
meas tran t_second when v(y)=2.160000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 1.543438e-09
meas tran t_in when v(a1)=4.320000e-01 rise=1
meas tran t_mid when v(y)=5.940000e-01 fall=1
meas tran t_first when v(y)=7.560000e-01 fall=1
meas tran t_second when v(y)=2.160000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 7.608594e-12 3.043438e-09
meas tran t_in when v(a1)=4.320000e-01 rise=1
meas tran t_mid when v(y)=4.860000e-01 rise=1
meas tran t_first when v(y)=1.080000e-01 rise=1
meas tran t_second when v(y)=9.720000e-01 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 3.043438e-09
meas tran t_in when v(a1)=4.320000e-01 rise=1
meas tran t_mid when v(y)=4.860000e-01 rise=1
meas tran t_first when v(y)=1.080000e-01 rise=1
meas tran t_second when v(y)=9.720000e-01 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.514375e-11 6.057500e-09
meas tran t_in when v(a1)=6.480000e-01 fall=1
meas tran t_mid when v(y)=4.860000e-01 rise=1
meas tran t_first when v(y)=1.080000e-01 rise=1
meas tran t_second when v(y)=9.720000e-01 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 6.057500e-09
meas tran t_in when v(a1)=6.480000e-01 fall=1
meas tran t_mid when v(y)=4.860000e-01 rise=1
meas tran t_first when v(y)=1.080000e-01 rise=1
meas tran t_second when v(y)=9.720000e-01 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.893750e-12 1.557500e-09
meas tran t_in when v(a1)=6.480000e-01 fall=1
meas tran t_mid when v(y)=5.940000e-01 fall=1
meas tran t_first when v(y)=7.560000e-01 fall=1
meas tran t_second when v(y)=2.160000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.000000e-12 1.557500e-09
meas tran t_in when v(a1)=6.480000e-01 fall=1
meas tran t_mid when v(y)=5.940000e-01 fall=1
meas tran t_first when v(y)=7.560000e-01 fall=1
meas tran t_second when v(y)=2.160000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Pin capacitance point c4: charge drawn from the input source over the swing
echo @@ point c4
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 7.000000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 5.000000e-16
tran 5.175000e-12 2.070000e-09
meas tran q_in integ i(vin_a2) from=0 to=2.070000e-09
meas tran v_in_end find v(a2) at=2.067930e-09
meas tran v_end find v(y) at=2.067930e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Pin capacitance point c4: charge drawn from the input source over the swing
echo @@ point c4
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 7.000000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 5.000000e-16
tran 1.000000e-12 2.070000e-09
meas tran q_in integ i(vin_a2) from=0 to=2.070000e-09
meas tran v_in_end find v(a2) at=2.067930e-09
meas tran v_end find v(y) at=2.067930e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
option temp=-55
alter vsupply_vdd dc = 1.080000e+00
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.858594e-12 1.543438e-09
meas tran t_in when v(a1)=4.320000e-01 rise=1
meas tran t_mid when v(y)=5.940000e-01 fall=1
meas tran t_first when v(y)=7.560000e-01 fall=1
meas tran t_second when v(y)=2.160000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
option temp=-55
alter vsupply_vdd dc = 1.080000e+00
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 7.608594e-12 3.043438e-09
meas tran t_in when v(a1)=4.320000e-01 rise=1
meas tran t_mid when v(y)=4.860000e-01 rise=1
meas tran t_first when v(y)=1.080000e-01 rise=1
meas tran t_second when v(y)=9.720000e-01 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
option temp=-55
alter vsupply_vdd dc = 1.080000e+00
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.514375e-11 6.057500e-09
meas tran t_in when v(a1)=6.480000e-01 fall=1
meas tran t_mid when v(y)=4.860000e-01 rise=1
meas tran t_first when v(y)=1.080000e-01 rise=1
meas tran t_second when v(y)=9.720000e-01 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
option temp=-55
alter vsupply_vdd dc = 1.080000e+00
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 1.080000e+00 2.000000e-11 1.080000e+00 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 1.080000e+00 1.000000e+00 1.080000e+00 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.893750e-12 1.557500e-09
meas tran t_in when v(a1)=6.480000e-01 fall=1
meas tran t_mid when v(y)=5.940000e-01 fall=1
meas tran t_first when v(y)=7.560000e-01 fall=1
meas tran t_second when v(y)=2.160000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a0: 50% delay and output slew
echo @@ point a0
option temp=150
alter vsupply_vdd dc = 6.500000e-01
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_a2[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.858594e-12 1.543438e-09
meas tran t_in when v(a1)=2.600000e-01 rise=1
meas tran t_mid when v(y)=3.575000e-01 fall=1
meas tran t_first when v(y)=4.550000e-01 fall=1
meas tran t_second when v(y)=1.300000e-01 fall=1
meas tran v_end find v(y) at=1.541894e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a1: 50% delay and output slew
echo @@ point a1
option temp=150
alter vsupply_vdd dc = 6.500000e-01
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 0.000000e+00 2.000000e-11 0.000000e+00 4.343750e-11 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_a2[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 7.608594e-12 3.043438e-09
meas tran t_in when v(a1)=2.600000e-01 rise=1
meas tran t_mid when v(y)=2.925000e-01 rise=1
meas tran t_first when v(y)=6.500000e-02 rise=1
meas tran t_second when v(y)=5.850000e-01 rise=1
meas tran v_end find v(y) at=3.040394e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a2: 50% delay and output slew
echo @@ point a2
option temp=150
alter vsupply_vdd dc = 6.500000e-01
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 6.500000e-01 2.000000e-11 6.500000e-01 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 1.514375e-11 6.057500e-09
meas tran t_in when v(a1)=3.900000e-01 fall=1
meas tran t_mid when v(y)=2.925000e-01 rise=1
meas tran t_first when v(y)=6.500000e-02 rise=1
meas tran t_second when v(y)=5.850000e-01 rise=1
meas tran v_end find v(y) at=6.051442e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
* Arc point a3: 50% delay and output slew
echo @@ point a3
option temp=150
alter vsupply_vdd dc = 6.500000e-01
alter vsupply_vss dc = 0.000000e+00
alter @vin_a1[pwl] = [ 0.000000e+00 6.500000e-01 2.000000e-11 6.500000e-01 5.750000e-11 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter @vin_a2[pwl] = [ 0.000000e+00 6.500000e-01 1.000000e+00 6.500000e-01 ]
alter @vin_b1[pwl] = [ 0.000000e+00 0.000000e+00 1.000000e+00 0.000000e+00 ]
alter cload_y = 1.225000e-14
tran 3.893750e-12 1.557500e-09
meas tran t_in when v(a1)=3.900000e-01 fall=1
meas tran t_mid when v(y)=3.575000e-01 fall=1
meas tran t_first when v(y)=4.550000e-01 fall=1
meas tran t_second when v(y)=1.300000e-01 fall=1
meas tran v_end find v(y) at=1.555943e-09

* Free the point's plot, because ngspice slows down with every plot that it keeps
destroy all
