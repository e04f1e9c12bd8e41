cell t_density
width 20

device R1 rppd at 0.50,2.00 R0 w=1.7u l=1.5u pins 1=A 2=P
device R2 rppd at 2.90,2.00 R0 w=1.7u l=1.5u pins 1=P 2=B
device R3 rppd at 5.30,2.00 R0 w=1.7u l=1.5u pins 1=A 2=Q
device R4 rppd at 7.70,2.00 R0 w=1.7u l=1.5u pins 1=Q 2=B

strap P Metal2 0.40 c2,r5 c5,r5
strap Q Metal2 0.40 c12,r5 c15,r5
end
