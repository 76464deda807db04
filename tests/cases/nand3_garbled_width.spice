* nand3_garbled_width: a test case written for tests/test_stage_width.py, nand3_stage.spice whose X4 width does not read
.subckt nokit_nand3 A B C VGND VNB VPB VPWR Y
X0 Y A VPWR VPB nokit_pfet w=1 l=0.15
X1 VPWR B Y VPB nokit_pfet w=1 l=0.15
X2 Y C VPWR VPB nokit_pfet w=1 l=0.15
X3 Y A net_a VNB nokit_nfet w=2 l=0.15
X4 net_a B net_b VNB nokit_nfet w=2..0 l=0.15
X5 net_b C VGND VNB nokit_nfet w=2 l=0.15
.ends nokit_nand3
