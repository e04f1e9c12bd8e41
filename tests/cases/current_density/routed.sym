cell t_density
width 16

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=N
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=N 2=B
device R3 rppd at 5.30,2.00 R0 w=1.7u l=1.5u pins 1=C 2=N

# R1 and R2 drawn, R3 left to the router
strap N Metal2 0.60 1.00,4.15 4.10,4.15
via N Metal1 Metal2 0.80,4.15 array 4 1
via N Metal1 Metal2 3.20,4.15 array 4 1
via N Metal1 Metal2 5.60,4.15
strap N Metal2 0.20 5.60,4.15 5.60,5.50

route N
end
