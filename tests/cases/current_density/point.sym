cell t_density
width 10

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=N
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=N 2=B

strap N Metal2 0.40 1.00,4.15 c8+x,4.15
end
