cell t_terminal
width 16
# head 2 of R1 is left alone
device R1 rppd at 2.00,2.00 R0 w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 2.20,1.72 2.80,1.72
end
