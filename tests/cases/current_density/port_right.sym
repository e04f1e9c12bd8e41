cell t_density
width 10

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=N
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=N 2=B

# the pin sits on R2's via, beside the strap
strap N Metal2 0.20 1.50,4.15 3.30,4.15
via N Metal1 Metal2 0.80,4.15 array 3 1
via N Metal1 Metal2 3.20,4.15 array 3 1
pin N Metal2 c8-0.10,3.80 c8+0.10,4.10 inout
end
