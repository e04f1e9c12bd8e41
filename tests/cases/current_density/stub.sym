cell t_density
width 20

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=N
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=N 2=B
device R3 rppd at 5.30,5.00 R0 w=1.7u l=1.5u pins 1=N 2=C

# R3 is the light branch, reached by a 0.2 um stub
strap N Metal2 0.60 1.00,4.15 4.10,4.15
via N Metal1 Metal2 0.80,4.15 array 4 1
via N Metal1 Metal2 3.20,4.15 array 4 1
strap N Metal2 0.20 3.90,4.45 5.60,4.45 5.60,5.15
via N Metal1 Metal2 5.60,5.15
end
