* An Nx=3 column, which has no drawn width
.subckt lup_apd_buf_x1 A A_N Z Z_N VCC VSS VEE VCS VCAS VBB VR
XQ2 Z B VR VSS npn13G2 Nx=3
.ends lup_apd_buf_x1
