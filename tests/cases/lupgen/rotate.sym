cell t_rotate
width 16
device R1 rppd at 4.00,2.00 R90 w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 4.28,2.20 4.28,2.80
strap B Metal1 0.30 3.03,2.20 3.03,2.80
end
