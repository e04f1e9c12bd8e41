* A resistor whose length names a parameter that is not given
.subckt lup_apd_buf_x1 A A_N Z Z_N VCC VSS VEE VCS VCAS VBB VR
XR VCC Z VSS rppd w=1e-6 l={rl} b=0 m=1
.ends lup_apd_buf_x1
