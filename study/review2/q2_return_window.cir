Window for the Q2 emitter return level, slow
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs

Vvcc vcc 0 3.465

* OUTPUT STAGE
Xload_high vcc base_high 0 rppd w=1u l=0.9u
Xload_low vcc base_low 0 rppd w=1u l=0.9u
Itree base_low 0 1m
Xq1_high vcc base_high out_high 0 npn13G2 Nx=1
Xq1_low vcc base_low out_low 0 npn13G2 Nx=1
Ipull_high out_high 0 0.15m
Ipull_low out_low 0 0.15m

* Q2 KNEE
Vknee_collector knee_collector 0 1.2
Vknee_base knee_base 0 0.9
Xq2 knee_collector knee_base 0 0 npn13G2 Nx=1

.control
set num_threads=1
set numdgt=4

* hot, high supply
option temp=125
op
let voh_hot = v(out_high)
let vol_hot = v(out_low)
let vbb_hot = (voh_hot + vol_hot) / 2
let vcas_hot = v(vcc) - 0.45
let return_min = voh_hot - 1.4
print voh_hot vol_hot vbb_hot vcas_hot return_min
set return_min = "$&return_min"

* cold, low supply
option temp=-40
alter vvcc dc=3.135
op
let voh_cold = v(out_high)
let vol_cold = v(out_low)
let vbb_cold = (voh_cold + vol_cold) / 2
let vcas_cold = v(vcc) - 0.45
print voh_cold vol_cold vbb_cold vcas_cold
set vol_cold = "$&vol_cold"

* Q2 knee at 0.6 mA, four times its static current, taken where IC falls to 90 %
dc vknee_base 0.7 1.1 0.0005
meas dc q2_vbe find v(knee_base) when i(vknee_collector)=-0.6m
alter vknee_base dc=$&q2_vbe
dc vknee_collector 0 1.2 0.002
meas dc q2_knee find v(knee_collector) when i(vknee_collector)=-0.54m

let return_max = $vol_cold - q2_knee
let window = return_max - $return_min
print return_max window
.endc
.end
