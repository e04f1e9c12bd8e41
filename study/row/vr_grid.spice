* Candidate vr_grid: the APD study's stage, Q2 returning to the VR grid, MN2 and MN2N in an isolated p-well on VR
.param mn2_w=0.5e-6 mn2_l=2e-6
.subckt lup_apd_buf_x1 A A_N Z Z_N VCC VSS VEE VCS VCAS VBB VR

* LEVEL SHIFT
XQLS LSC A SA VSS npn13G2 Nx=1
XQLSN LSCN A_N SAN VSS npn13G2 Nx=1
XQLSD VCC VCC LSC VSS npn13G2 Nx=1
XQLSDN VCC VCC LSCN VSS npn13G2 Nx=1
XRLS SA VEE VSS rppd w=0.5e-6 l=14.6e-6 b=0 m=1
XRLSN SAN VEE VSS rppd w=0.5e-6 l=14.6e-6 b=0 m=1

* INPUT PAIR AND CASCODES
XQIN MN SA TAIL VSS npn13G2 Nx=1
XQINN MP SAN TAIL VSS npn13G2 Nx=1
XQBB CN VBB MN VSS npn13G2 Nx=1
XQBBN CP VBB MP VSS npn13G2 Nx=1
XQCAS LN VCAS CN VSS npn13G2 Nx=1
XQCASN LP VCAS CP VSS npn13G2 Nx=1

* LOADS
XRL VCC LN VSS rppd w=1e-6 l=1.0e-6 b=0 m=1
XRLN VCC LP VSS rppd w=1e-6 l=1.0e-6 b=0 m=1

* TAIL
XMT TAIL VCS TS VSS sg13_lv_nmos w=80e-6 l=0.5e-6 ng=8 m=1
* RT is written as the two segments that lup_ecl_buf_x1 draws, so that both tails stay equal.
XRT1 TS RTM VSS rsil w=2e-6 l=14.3e-6 b=0 m=1
XRT2 RTM VEE VSS rsil w=2e-6 l=14.3e-6 b=0 m=1

* OUTPUT Z
* Q1 pulls up from LP; Q2 pulls down to VR. QCL on VCAS and the mirror diode QD hold Q2's base at its
* standby current. QK, a second level-shift follower on A_N, kicks it through CC when Z must fall; QK
* draws its current through the level shift's diode and bleed, whose pull-down resets CC on every edge.
* MN2, fed through RF from Z_N, trims Q2 back once Z is low.
XQ1 C1 LP Z VSS npn13G2 Nx=1
XRC VCC C1 VSS rppd w=2e-6 l=0.6e-6 b=0 m=1
XRB Z VEE VSS rppd w=0.5e-6 l=46e-6 b=0 m=1
XQ2 Z B VR VSS npn13G2 Nx=4
XQD B B VR VSS npn13G2 Nx=1
XQCL VCC VCAS B VSS npn13G2 Nx=1
XQK LSCN A_N K VSS npn13G2 Nx=2
XRK K SAN VSS rppd w=0.5e-6 l=1e-6 b=0 m=1
XCC K B cap_cmim w=5.5e-6 l=5.5e-6 m=1
XMN2 B G VR VR sg13_lv_nmos w={mn2_w} l={mn2_l} ng=1 m=1
XRF Z_N G VSS rhigh w=0.5e-6 l=42e-6 b=0 m=1
XRG G VR VSS rhigh w=0.5e-6 l=63e-6 b=0 m=1

* OUTPUT Z_N
XQ1N C1N LN Z_N VSS npn13G2 Nx=1
XRCN VCC C1N VSS rppd w=2e-6 l=0.6e-6 b=0 m=1
XRBN Z_N VEE VSS rppd w=0.5e-6 l=46e-6 b=0 m=1
XQ2N Z_N BN VR VSS npn13G2 Nx=4
XQDN BN BN VR VSS npn13G2 Nx=1
XQCLN VCC VCAS BN VSS npn13G2 Nx=1
XQKN LSC A KN VSS npn13G2 Nx=2
XRKN KN SA VSS rppd w=0.5e-6 l=1e-6 b=0 m=1
XCCN KN BN cap_cmim w=5.5e-6 l=5.5e-6 m=1
XMN2N BN GN VR VR sg13_lv_nmos w={mn2_w} l={mn2_l} ng=1 m=1
XRFN Z GN VSS rhigh w=0.5e-6 l=42e-6 b=0 m=1
XRGN GN VR VSS rhigh w=0.5e-6 l=63e-6 b=0 m=1


* ISOLATED P-WELL
* MN2 and MN2N share one p-well on VR over nBuLay, ringed by NWell on VCC
XISO VR VCC VSS isolbox w=4e-6 l=6e-6

.ends lup_apd_buf_x1
