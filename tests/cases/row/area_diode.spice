* A device kind with no area rule
.subckt lup_apd_buf_x1 A A_N Z Z_N VCC VSS VEE VCS VCAS VBB VR
XD Z VEE dantenna l=1e-6 w=1e-6
.ends lup_apd_buf_x1
