cell t_density
width 10

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=VEE 2=A
device R2 rppd at 2.90,2.00 R0 w=1.7u l=1.5u pins 1=VEE 2=B

# three parallel taps from R1's head, one from R2's
via VEE Metal1 Metal2 c1,2.15
strap VEE Metal2 0.30 c1,2.15 c1,0.60
via VEE Metal2 Metal3 c1,0.60
via VEE Metal1 Metal2 c2,2.15
strap VEE Metal2 0.30 c2,2.15 c2,0.60
via VEE Metal2 Metal3 c2,0.60
via VEE Metal1 Metal2 c3,2.15
strap VEE Metal2 0.30 c3,2.15 c3,0.60
via VEE Metal2 Metal3 c3,0.60
via VEE Metal1 Metal2 3.20,2.15 array 3 1
strap VEE Metal2 0.30 3.60,2.15 3.60,0.60
via VEE Metal2 Metal3 3.20,0.60 array 3 1
end
