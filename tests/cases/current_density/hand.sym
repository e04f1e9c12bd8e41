cell t_density
width 24

device Q1 npn13G2 at 3.50,4.80 R0 Nx=1 pins C=OUT B=IN E=TAIL
device R1 rppd at 8.00,5.90 R0 w=1.7u l=1.5u pins 1=OUT 2=VCC
device M1 sg13_lv_nmos at 2.00,2.60 R180 w=2u l=0.5u pins D=TAIL G=VCS S=VEE
device C1 cmim at 6.00,0.80 R0 w=5u l=5u pins PLUS=OUT MINUS=VEE

strap TAIL Metal1 1.20 2.15,1.60 2.15,4.50
via TAIL Metal1 Metal3 2.25,4.20 array 2 1
via OUT Metal1 Metal2 2.90,5.925 array 4 1
via OUT Metal1 Metal2 8.30,6.05 array 4 1
strap OUT Metal2 1.20 s7+0.14,r15-0.11 c18+0.12,r15-0.11
pin OUT Metal2 c12-0.10,r14 c12+0.10,r16 output
pin IN Metal2 c2-0.10,r2 c2+0.10,r4 input

route IN
end
