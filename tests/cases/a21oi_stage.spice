* a21oi_stage: a test case written for tests/test_stage_width.py, an a21oi with made-up widths, not a kit cell
* IHP form: widths with units, w is the total over ng fingers and is multiplied by m
.subckt nokit_a21oi Y A1 A2 B1 VDD VSS
XP0 net1 A1 VDD VDD nokit_pmos w=3u l=130n ng=2 m=1
XP1 VDD A2 net1 VDD nokit_pmos w=1.5u l=130n ng=1 m=1
XP2 Y B1 net1 VDD nokit_pmos w=1u l=130n ng=1 m=2
XN0 Y A1 net2 VSS nokit_nmos w=2u l=130n ng=1 m=1
XN1 net2 A2 VSS VSS nokit_nmos w=4000n l=130n ng=2 m=1
XN2 Y B1 VSS VSS nokit_nmos w=500n l=130n ng=1 m=2
.ends
