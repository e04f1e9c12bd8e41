cell t_device_space
width 16
device R1 rppd at 2.00,2.00 R0 w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 2.20,1.72 2.80,1.72
strap B Metal1 0.30 2.20,2.97 2.80,2.97
# 0.18 below head 1
strap C Metal1 0.20 2.00,1.29 3.00,1.29
end
