cell t_tie_two_nets
width 16
# Q2's tie shares a side with Q1's, on another net
device Q1 npn13G2 at 2.00,2.52 R0 pins E=E1
device Q2 npn13G2 at 4.10,2.52 R0 pins E=E2
tie VSS Q1
tie SUB Q2
strap VSS Metal1 0.26 2.00,0 2.00,1.47
pin E1 Metal2 1.70,2.22 2.30,2.82
pin E2 Metal2 3.80,2.22 4.40,2.82
end
