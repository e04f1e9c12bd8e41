cell t_density
width 10

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=VEE
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=VEE 2=B

# 0.8 mA, joined to the VEE strap by a wider branch
strap VEE Metal2 0.40 1.00,4.15 4.10,4.15
via VEE Metal1 Metal2 0.80,4.15 array 3 1
via VEE Metal1 Metal2 3.20,4.15 array 3 1
strap VEE Metal2 0.60 2.40,4.15 2.40,0.60
via VEE Metal2 Metal3 2.00,0.60 array 3 1
end
