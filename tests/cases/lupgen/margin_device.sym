cell t_margin_device
width 16
# EXTBlock of R1 0.155 from the left edge
device R1 rppd at 0.355,1.50 R0 w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 0.60,1.22 1.20,1.22
strap B Metal1 0.30 0.60,2.47 1.20,2.47
end
