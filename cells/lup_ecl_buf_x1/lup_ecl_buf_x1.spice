* ECL buffer with resistor-pulled emitter followers, the reference for lup_apd_buf_x1
.subckt lup_ecl_buf_x1 A A_N Z Z_N VCC VSS VEE VCS VCAS VBB VR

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

* OUTPUT FOLLOWERS
XQF VCC LP Z VSS npn13G2 Nx=4
XQFN VCC LN Z_N VSS npn13G2 Nx=4
XRF1 Z RFM VSS rppd w=0.5e-6 l=3.96e-6 b=0 m=1
XRF2 RFM VEE VSS rppd w=0.5e-6 l=3.96e-6 b=0 m=1
XRFN1 Z_N RFNM VSS rppd w=0.5e-6 l=3.96e-6 b=0 m=1
XRFN2 RFNM VEE VSS rppd w=0.5e-6 l=3.96e-6 b=0 m=1

* TAIL
* RT, RF and RFN are written as the two segments that the layout draws, so that each segment's
* contact heads are simulated as in the extracted netlist.
XMT TAIL VCS TS VSS sg13_lv_nmos w=80e-6 l=0.5e-6 ng=8 m=1
XRT1 TS RTM VSS rsil w=2e-6 l=14.3e-6 b=0 m=1
XRT2 RTM VEE VSS rsil w=2e-6 l=14.3e-6 b=0 m=1

.ends lup_ecl_buf_x1
