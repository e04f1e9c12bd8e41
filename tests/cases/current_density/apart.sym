cell t_density
width 10

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=N
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=N 2=B

# R2's via is missing, so N is in two pieces
strap N Metal2 0.40 1.00,4.15 4.10,4.15
via N Metal1 Metal2 0.80,4.15 array 3 1
end
