* buffer_stage: a test case written for tests/test_stage_width.py, a two-stage buffer with made-up widths, not a kit cell
.subckt nokit_buffer A VGND VNB VPB VPWR X
X0 mid A VPWR VPB nokit_pfet w=0.5 l=0.15
X1 mid A VGND VNB nokit_nfet w=0.42 l=0.15
X2 X mid VPWR VPB nokit_pfet w=3 l=0.15
X3 X mid VGND VNB nokit_nfet w=1 l=0.15
X4 VGND mid X VNB nokit_nfet w=1 l=0.15
.ends nokit_buffer
