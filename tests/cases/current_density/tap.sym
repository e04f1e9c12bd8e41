cell t_density
width 10

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=VEE 2=A
device R2 rppd at 2.90,2.00 R0 w=1.7u l=1.5u pins 1=VEE 2=B

# each head has its own tap down to the VEE strap
via VEE Metal1 Metal2 0.80,2.15 array 3 1
strap VEE Metal2 0.30 1.20,2.15 1.20,0.60
via VEE Metal2 Metal3 0.80,0.60 array 3 1
via VEE Metal1 Metal2 3.20,2.15 array 3 1
strap VEE Metal2 0.30 3.60,2.15 3.60,0.60
via VEE Metal2 Metal3 3.20,0.60 array 3 1
end
