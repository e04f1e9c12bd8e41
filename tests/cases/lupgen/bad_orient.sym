cell t_bad_orient
width 16
device R1 rppd at 2.00,2.00 R45 w=1u l=1u pins 1=A 2=B
end
