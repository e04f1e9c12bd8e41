cell t_tie_resistor
width 16
device R1 rppd at 2.00,2.00 R0 w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 2.20,1.72 2.80,1.72
strap B Metal1 0.30 2.20,2.97 2.80,2.97
tie VSS R1
end
