cell lup_ecl_buf_x1
width 246

# HBT COLUMNS
# Columns 5.80 um apart share one side of their substrate ties; the two halves mirror each other.
device QLSD npn13G2 at 3.60,4.80 R0 Nx=1 pins C=VCC B=VCC E=LSC
device QLS npn13G2 at 9.40,4.80 R0 Nx=1 pins C=LSC B=A E=SA
device QIN npn13G2 at 15.20,4.80 R0 Nx=1 pins C=MN B=SA E=TAIL
device QBB npn13G2 at 21.00,4.80 R0 Nx=1 pins C=CN B=VBB E=MN
device QCAS npn13G2 at 26.80,4.80 R0 Nx=1 pins C=LN B=VCAS E=CN
device QFN npn13G2 at 32.60,4.80 R0 Nx=4 pins C=VCC B=LN E=Z_N
device QF npn13G2 at 85.48,4.80 MY Nx=4 pins C=VCC B=LP E=Z
device QCASN npn13G2 at 91.28,4.80 R0 Nx=1 pins C=LP B=VCAS E=CP
device QBBN npn13G2 at 97.08,4.80 R0 Nx=1 pins C=CP B=VBB E=MP
device QINN npn13G2 at 102.88,4.80 R0 Nx=1 pins C=MP B=SAN E=TAIL
device QLSN npn13G2 at 108.68,4.80 R0 Nx=1 pins C=LSCN B=A_N E=SAN
device QLSDN npn13G2 at 114.48,4.80 R0 Nx=1 pins C=VCC B=VCC E=LSCN
tie VSS QLSD QLS QIN QBB QCAS QFN
tie VSS QF QCASN QBBN QINN QLSN QLSDN
strap VSS Metal1 0.26 6.50,0 6.50,1.92
strap VSS Metal1 0.26 29.70,0 29.70,1.92
strap VSS Metal1 0.26 88.38,0 88.38,1.92
strap VSS Metal1 0.26 111.58,0 111.58,1.92

# PASSIVES AND TAIL
device RL rppd at 43.99,7.54 R90 w=1u l=1u b=0 pins 1=LN 2=VCC
device RFN rppd at 42.58,1.73 R0 w=0.5u l=3.96u b=0 NumberOfSegments=2 SegmentSpacing=0.7u pins 1=Z_N 2=VEE
device MT nmos at 55.28,1.26 R90 w=80u l=0.5u ng=8 pins D=TAIL G=VCS S=TS
device GT via_stack at 55.57,4.93 R0 b_layer=GatPoly t_layer=Metal1 vn_columns=1 vn_rows=20 pins T=VCS
device RT rsil at 56.75,8.56 R270 w=2u l=14.3u NumberOfSegments=2 SegmentSpacing=2.7u pins 1=TS 2=VEE
device RLS rppd at 71.43,2.64 R90 w=0.5u l=14.6u b=0 pins 1=SA 2=VEE
device RLSN rppd at 71.95,1.32 R90 w=0.5u l=14.6u b=0 pins 1=SAN 2=VEE
device RF rppd at 73.22,1.73 R0 w=0.5u l=3.96u b=0 NumberOfSegments=2 SegmentSpacing=0.7u pins 1=VEE 2=Z
device RLN rppd at 74.63,7.54 R90 w=1u l=1u b=0 pins 1=LP 2=VCC
ring VSS around RL RFN MT GT RT RLS RLSN RF RLN

# LEVEL SHIFT
via VCC Metal1 Metal2 2.915,5.93 array 2 1
strap VCC Metal2 0.70 3.12,5.93 3.12,9.60
via VCC Metal1 Metal2 2.915,3.66 array 2 1
strap VCC Metal2 0.28 3.12,3.66 1.20,3.66 1.20,9.60
strap LSC Metal2 0.30 4.08,5.30 4.08,5.93 9.085,5.93
via LSC Metal1 Metal2 8.88,5.93 array 2 1
via A Metal1 Metal2 9.84,3.66
pin A Metal2 9.74,2.70 9.94,3.80 input
strap SA Metal2 0.35 10.08,4.80 12.00,4.80 12.00,3.00 14.845,3.00 14.845,3.66
via SA Metal1 Metal2 14.64,3.66 array 2 1
via SA Metal2 Metal3 11.795,3.57 array 2 1
strap SA Metal3 0.20 11.795,3.57 71.11,3.57
via SA Metal2 Metal3 70.70,3.57 array 2 1
strap SA Metal2 0.60 70.905,3.57 70.905,2.89
strap SA Metal1 0.56 70.50,2.89 71.86,2.89
via SA Metal1 Metal2 70.70,2.89 array 2 1

# CASCODE CHAIN
# Each collector leaves its bar through four cuts; the Metal2 between stacked cuts keeps 0.24 um
# from the wide emitter plate below. The base taps are straps rather than routed: the two bases on
# VBB or VCAS together peak at 0.5 to 0.7 mA on the edges, over the 0.36 mA of a router wire.
via MN Metal1 Metal3 14.59,5.93 array 4 1
strap MN Metal2 0.75 14.445,6.205 15.965,6.205
strap MN Metal3 0.80 14.59,5.93 20.975,5.93
strap MN Metal3 1.52 20.975,5.15 20.975,5.93
via MN Metal2 Metal3 20.36,5.25 array 4 1
via VBB Metal2 Metal3 18.24,7.77
strap VBB Metal2 0.28 18.24,7.77 18.24,3.66 20.40,3.66
via VBB Metal1 Metal2 20.40,3.66
via CN Metal1 Metal2 20.36,5.93 array 4 1
strap CN Metal2 1.52 20.975,5.83 20.975,6.50
strap CN Metal2 0.75 20.975,6.50 25.20,6.50 25.20,5.00 26.20,5.00
via LN Metal1 Metal3 26.16,5.93 array 4 1
strap LN Metal2 0.75 26.015,6.205 27.535,6.205
strap LN Metal3 0.85 26.16,5.93 44.73,5.93
via VCAS Metal2 Metal3 28.40,8.19
strap VCAS Metal2 0.28 28.40,8.19 28.40,3.66 27.36,3.66
via VCAS Metal1 Metal2 27.36,3.66

# FOLLOWER
via LN Metal2 Metal3 30.49,5.93 array 3 1
strap LN Metal2 0.60 30.90,5.93 30.90,3.00 32.30,3.00 32.30,3.66
via LN Metal1 Metal2 32.10,3.66 array 2 1
via VCC Metal1 Metal2 33.20,6.04 array 14 1
strap VCC Metal2 5.90 35.95,5.83 35.95,9.60
via VCC Metal2 Metal3 33.20,9.25 array 14 1
pin Z_N Metal2 32.10,5.40 32.70,8.90 output
strap Z_N Metal2 0.60 38.80,4.80 42.20,4.80 42.20,1.45 42.83,1.45
strap Z_N Metal1 0.80 42.10,1.45 43.06,1.45
via Z_N Metal1 Metal2 42.42,1.45 array 2 1

# LOADS AND FOLLOWER PULL-DOWNS
strap VEE Metal1 0.80 43.30,1.45 44.20,1.45
via VEE Metal1 Metal2 43.60,1.45 array 2 1
strap VEE Metal2 0.80 43.90,1.60 43.90,0.20
via VEE Metal2 Metal3 43.60,0.45 array 2 1
strap VCC Metal1 1.40 42.06,8.04 42.86,8.04
via VCC Metal1 Metal2 42.26,7.835 array 2 2
strap VCC Metal2 0.80 42.46,7.70 42.46,9.60
via VCC Metal2 Metal3 42.26,9.25 array 2 2
strap LN Metal1 1.40 44.12,8.04 44.92,8.04
via LN Metal1 Metal2 44.32,7.835 array 2 2
strap LN Metal2 0.80 44.52,8.45 44.52,5.53
via LN Metal2 Metal3 44.32,5.73 array 2 2

# LEVEL SHIFT, RIGHT
# The VCC taps overlap the row's rail-via pads, which stand on other tracks in this half.
via VCC Metal1 Metal2 114.755,5.93 array 2 1
strap VCC Metal2 1.00 114.82,5.93 114.82,9.60
via VCC Metal1 Metal2 114.755,3.66 array 2 1
strap VCC Metal2 0.28 114.96,3.66 116.62,3.66
strap VCC Metal2 0.80 116.62,3.52 116.62,9.60
strap LSCN Metal2 0.30 113.80,5.30 113.80,5.93 108.995,5.93
via LSCN Metal1 Metal2 108.79,5.93 array 2 1
via A_N Metal1 Metal2 108.24,3.66
pin A_N Metal2 108.14,2.70 108.34,3.80 input
strap SAN Metal2 0.35 108.00,4.80 106.08,4.80 106.08,3.00 103.235,3.00 103.235,3.66
via SAN Metal1 Metal2 103.03,3.66 array 2 1
via SAN Metal2 Metal3 105.875,3.15 array 2 1
strap SAN Metal3 0.20 106.285,3.15 71.62,3.15
via SAN Metal2 Metal3 71.62,3.15 array 2 1
strap SAN Metal2 0.60 71.83,3.15 71.83,1.57
strap SAN Metal1 0.56 71.40,1.57 72.38,1.57
via SAN Metal1 Metal2 71.62,1.57 array 2 1

# CASCODE CHAIN, RIGHT
via MP Metal1 Metal3 102.26,5.93 array 4 1
strap MP Metal2 0.75 102.115,6.205 103.635,6.205
strap MP Metal3 0.80 103.49,5.93 97.105,5.93
strap MP Metal3 1.52 97.105,5.15 97.105,5.93
via MP Metal2 Metal3 96.49,5.25 array 4 1
via VBB Metal2 Metal3 99.84,7.77
strap VBB Metal2 0.28 99.84,7.77 99.84,3.66 97.68,3.66
via VBB Metal1 Metal2 97.68,3.66
via CP Metal1 Metal2 96.49,5.93 array 4 1
strap CP Metal2 1.52 97.105,5.83 97.105,6.50
strap CP Metal2 0.75 97.105,6.50 92.88,6.50 92.88,5.00 91.88,5.00
via LP Metal1 Metal3 90.69,5.93 array 4 1
strap LP Metal2 0.75 90.545,6.205 92.065,6.205
strap LP Metal3 0.85 91.92,5.93 74.96,5.93
via VCAS Metal2 Metal3 89.68,8.19
strap VCAS Metal2 0.28 89.68,8.19 89.68,3.66 90.72,3.66
via VCAS Metal1 Metal2 90.72,3.66

# FOLLOWER, RIGHT
via LP Metal2 Metal3 86.77,5.93 array 3 1
strap LP Metal2 0.60 87.18,5.93 87.18,3.00 85.78,3.00 85.78,3.66
via LP Metal1 Metal2 85.57,3.66 array 2 1
via VCC Metal1 Metal2 79.55,6.04 array 14 1
strap VCC Metal2 5.90 82.13,5.83 82.13,9.60
via VCC Metal2 Metal3 79.55,9.25 array 14 1
pin Z Metal2 85.38,5.40 85.98,8.90 output
strap Z Metal2 0.60 79.28,4.80 75.88,4.80 75.88,1.45 74.49,1.45
strap Z Metal1 0.80 73.94,1.45 74.90,1.45
via Z Metal1 Metal2 74.28,1.45 array 2 1
strap VEE Metal1 0.80 72.80,1.45 73.70,1.45
via VEE Metal1 Metal2 72.96,1.45 array 2 1
strap VEE Metal2 0.80 73.17,1.60 73.17,0.20
via VEE Metal2 Metal3 72.96,0.45 array 2 1
strap VCC Metal1 1.40 72.70,8.04 73.50,8.04
via VCC Metal1 Metal2 72.90,7.835 array 2 2
strap VCC Metal2 0.80 73.10,7.70 73.10,9.60
via VCC Metal2 Metal3 72.90,9.25 array 2 2
strap LP Metal1 1.40 74.76,8.04 75.56,8.04
via LP Metal1 Metal2 74.96,7.835 array 2 2
strap LP Metal2 0.80 75.16,8.45 75.16,5.53
via LP Metal2 Metal3 74.96,5.73 array 2 2

# TAIL
# One strap from each input pair meets the tail device's via array on a wider block, which alone
# joins the three branches, so that each strap and the array carry their own branch's current.
via TAIL Metal2 Metal3 14.59,4.45 array 4 1
via TAIL Metal2 Metal3 102.26,4.45 array 4 1
strap TAIL Metal3 0.80 14.45,4.45 46.25,4.45
strap TAIL Metal3 1.14 46.20,4.48 47.90,4.48
strap TAIL Metal3 0.80 47.85,4.45 103.63,4.45
via TAIL Metal1 Metal2 46.40,2.29 array 4 1
via TAIL Metal1 Metal2 46.40,4.05 array 4 1
via TAIL Metal1 Metal2 46.40,5.81 array 4 1
via TAIL Metal1 Metal2 46.40,7.57 array 4 1
strap TAIL Metal2 1.60 47.015,2.10 47.015,7.76
via TAIL Metal2 Metal3 46.40,4.45 array 4 1
via TS Metal1 Metal2 50.40,1.41 array 4 1
via TS Metal1 Metal2 50.40,3.17 array 4 1
via TS Metal1 Metal2 50.40,4.93 array 4 1
via TS Metal1 Metal2 50.40,6.69 array 4 1
via TS Metal1 Metal2 50.40,8.45 array 4 1
strap TS Metal2 1.60 51.015,1.20 51.015,8.66
strap TS Metal2 0.80 51.015,7.60 56.55,7.60
via TS Metal1 Metal2 56.55,6.94 array 1 4
strap VCS Metal1 0.16 55.57,1.60 55.57,1.00
via VCS Metal1 Metal2 55.57,1.00
strap VCS Metal2 0.20 55.57,1.00 55.57,1.47
via VCS Metal2 Metal3 55.57,1.47
via VEE Metal1 Metal2 56.55,4.34 array 1 4
strap VEE Metal1 0.56 56.40,2.89 57.30,2.89
via VEE Metal1 Metal2 56.55,2.89 array 2 1
strap VEE Metal1 0.56 56.88,1.57 57.78,1.57
via VEE Metal1 Metal2 57.03,1.57 array 2 1
strap VEE Metal2 1.20 56.80,5.80 56.80,0.20
via VEE Metal2 Metal3 56.39,0.35 array 3 2
end
