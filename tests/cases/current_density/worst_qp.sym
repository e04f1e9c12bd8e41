cell t_density
width 20

device R3 rppd at 5.30,2.00 R0 w=1.7u l=1.5u pins 1=A 2=Q
device R4 rppd at 7.70,4.00 R0 w=1.7u l=1.5u pins 1=Q 2=B
device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=P
device R2 rppd at 2.90,4.00 R0 w=1.7u l=1.5u pins 1=P 2=B

via Q Metal1 Metal2 8.00,4.15 array 3 1
via Q Metal1 Metal2 5.60,4.15 array 3 1
strap Q Metal2 0.40 5.80,4.15 8.90,4.15
via P Metal1 Metal2 3.20,4.15 array 3 1
via P Metal1 Metal2 0.80,4.15 array 3 1
strap P Metal2 0.40 1.00,4.15 4.10,4.15
end
