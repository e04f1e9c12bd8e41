VBE of npn13G2 at 1 mA and VCE 1.2 V, tt
.lib cornerHBT.lib hbt_typ

Vcollector collector 0 1.2
Vbase base 0 0.85
Xq collector base 0 0 npn13G2 Nx=1

.control
set num_threads=1

option temp=-40
dc vbase 0.6 1.0 0.0005
meas dc vbe_cold find v(base) when i(vcollector)=-1m

option temp=27
dc vbase 0.6 1.0 0.0005
meas dc vbe_room find v(base) when i(vcollector)=-1m

option temp=125
dc vbase 0.6 1.0 0.0005
meas dc vbe_hot find v(base) when i(vcollector)=-1m
.endc
.end
