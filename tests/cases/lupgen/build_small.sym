cell t_build
width 16
device R1 rppd at 2.00,2.00 MX w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 2.20,2.28 2.80,2.28
strap B Metal1 0.30 2.20,1.03 2.80,1.03
via A Metal1 Metal2 2.50,2.28
pin A Metal2 2.30,2.20 2.74,3.00 output
end
