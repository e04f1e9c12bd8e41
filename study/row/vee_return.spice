* Candidate vee_return: Q2 returns into VEE under a cascode and a diode, so VR is left open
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

* STANDBY REFERENCE AND CASCODE BASE
* REF sits two VBEs above VEE for QCL and QCLN. CB is tapped off the same chain rather than taken
* from VBB: VBB leaves Q2 about 1.33 V at 125 C and 3.465 V and near saturation at -40 C and 3.135 V,
* while a fixed share of VCC - 2 VBE keeps QC and Q2 each between about 0.4 and 1.3 V.
XRS1 VCC CB VSS rhigh w=0.5e-6 l=33e-6 b=0 m=1
XRS2 CB REF VSS rhigh w=0.5e-6 l=27.5e-6 b=0 m=1
XQS2 REF REF S1 VSS npn13G2 Nx=1
XQS1 S1 S1 VEE VSS npn13G2 Nx=1
XCB CB VEE cap_cmim w=5e-6 l=5e-6 m=1

* OUTPUT Z
* Z pulls down through QC and QE into Q2 on VEE. The bleed RB hangs on CZ so that QC is already
* conducting when the kick comes, and it drifts less with temperature than a bleed on Z.
* QCL takes its collector current from the opposite cascode, where VCC would exceed 1.4 V; its
* refill after each falling kick then helps Z_N down.
XQ1 C1 LP Z VSS npn13G2 Nx=1
XRC VCC C1 VSS rppd w=2e-6 l=0.6e-6 b=0 m=1
XQC Z CB CZ VSS npn13G2 Nx=2
XQE CZ CZ X VSS npn13G2 Nx=2
XRB CZ VEE VSS rppd w=0.5e-6 l=36e-6 b=0 m=1
XQ2 X B VEE VSS npn13G2 Nx=4
XQD B B VEE VSS npn13G2 Nx=1
XQCL CZN REF B VSS npn13G2 Nx=1
XQK LSCN A_N K VSS npn13G2 Nx=2
XRK K SAN VSS rppd w=0.5e-6 l=1e-6 b=0 m=1
XCC K B cap_cmim w=6e-6 l=6e-6 m=1
XMN2 B G VEE VSS sg13_lv_nmos w=0.15e-6 l=1e-6 ng=1 m=1
XRF Z_N G VSS rhigh w=0.5e-6 l=84e-6 b=0 m=1
XRG G VEE VSS rhigh w=0.5e-6 l=60e-6 b=0 m=1

* OUTPUT Z_N
XQ1N C1N LN Z_N VSS npn13G2 Nx=1
XRCN VCC C1N VSS rppd w=2e-6 l=0.6e-6 b=0 m=1
XQCN Z_N CB CZN VSS npn13G2 Nx=2
XQEN CZN CZN XN VSS npn13G2 Nx=2
XRBN CZN VEE VSS rppd w=0.5e-6 l=36e-6 b=0 m=1
XQ2N XN BN VEE VSS npn13G2 Nx=4
XQDN BN BN VEE VSS npn13G2 Nx=1
XQCLN CZ REF BN VSS npn13G2 Nx=1
XQKN LSC A KN VSS npn13G2 Nx=2
XRKN KN SA VSS rppd w=0.5e-6 l=1e-6 b=0 m=1
XCCN KN BN cap_cmim w=6e-6 l=6e-6 m=1
XMN2N BN GN VEE VSS sg13_lv_nmos w=0.15e-6 l=1e-6 ng=1 m=1
XRFN Z GN VSS rhigh w=0.5e-6 l=84e-6 b=0 m=1
XRGN GN VEE VSS rhigh w=0.5e-6 l=60e-6 b=0 m=1

.ends lup_apd_buf_x1
