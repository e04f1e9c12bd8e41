Output-high follower level seen by MN2 through Rf, 125 C, 3.465 V, fast
.lib cornerHBT.lib hbt_bcs
.temp 125

Vvcc vcc 0 3.465
Xq1 vcc vcc out 0 npn13G2 Nx=1
Ipull out 0 0.15m

.control
set num_threads=1
set numdgt=4
op
let voh = v(out)
let mn2_gate_over_limit = voh - 1.32
print voh mn2_gate_over_limit
.endc
.end
