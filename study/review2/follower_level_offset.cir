Follower level against follower current, and pair steering at 40 mV, 125 C, 3.465 V, tt
.lib cornerHBT.lib hbt_typ
.temp 125

Vvcc vcc 0 3.465

* FOLLOWERS
Xfollow_500 vcc vcc out_500 0 npn13G2 Nx=1
Xfollow_150 vcc vcc out_150 0 npn13G2 Nx=1
Xfollow_20 vcc vcc out_20 0 npn13G2 Nx=1
Ipull_500 out_500 0 0.5m
Ipull_150 out_150 0 0.15m
Ipull_20 out_20 0 0.02m

* PAIR
Vreference reference 0 2.9
Vinput input reference -0.04
Vcollector_reference vcc collector_reference 0
Vcollector_input vcc collector_input 0
Xpair_reference collector_reference reference emitter 0 npn13G2 Nx=1
Xpair_input collector_input input emitter 0 npn13G2 Nx=1
Itail emitter 0 1m

.control
set num_threads=1
set numdgt=4
op
let voh_500ua = v(out_500)
let voh_150ua = v(out_150)
let voh_20ua = v(out_20)
let offset_150ua = voh_150ua - voh_500ua
let offset_20ua = voh_20ua - voh_500ua
print voh_500ua voh_150ua voh_20ua offset_150ua offset_20ua
let reference_share = i(vcollector_reference) / (i(vcollector_reference) + i(vcollector_input))
let input_share = 1 - reference_share
print reference_share input_share
.endc
.end
