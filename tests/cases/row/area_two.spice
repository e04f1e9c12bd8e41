* The column and resistor of area_one.spice, each written as two copies with m=2
.param rl=10e-6
.subckt lup_apd_buf_x1 A A_N Z Z_N VCC VSS VEE VCS VCAS VBB VR
XQ2 Z B VR VSS npn13G2 Nx=4 m=2
XR VCC Z VSS rppd w=1e-6 l={rl} b=0 m=2
.ends lup_apd_buf_x1
