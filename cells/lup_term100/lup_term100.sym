cell lup_term100
width 32

# RESISTORS
# RA above RB; their CT heads face each other across one Metal1 block
device RB rppd at 1.44,3.20 R0 w=5u l=0.67u pins 1=A_N 2=CT
device RA rppd at 1.44,5.09 R0 w=5u l=0.67u pins 1=CT 2=A
device RH rhigh at 7.60,3.99 R0 w=0.5u l=3u pins 1=CT 2=VBB

# DECOUPLING
# bottom plate on VSS, so its substrate capacitance is harmless
device C1 cmim at 1.00,1.20 R0 w=11.1u l=7.7u pins PLUS=CT MINUS=VSS

ring VSS around RA RB RH
strap VSS Metal1 1.00 2.50,0 2.50,1.90

# CENTRE TAP
strap CT Metal1 4.96 3.94,4.00 3.94,4.96
strap CT Metal2 0.20 c16,r10 13.68,r10
via CT Metal2 TopMetal1 13.68,r10
strap CT TopMetal1 1.64 11.00,r10 13.68,r10

# VBB AND VSS STACKS
via VBB Metal2 Metal3 c15,r18 extend up
via VSS Metal1 Metal5 8.98,r16

# LIGHT NETS
# RH carries microamps, so its heads are left to the router
route CT VBB

# PINS
# 3 mA each, so eleven Via1 cuts on each head
via A Metal1 Metal2 1.74,6.04 array 11 1
pin A Metal2 1.54,5.84 6.34,6.24 input
via A_N Metal1 Metal2 1.74,2.92 array 11 1
pin A_N Metal2 1.54,2.72 6.34,3.32 input
end
