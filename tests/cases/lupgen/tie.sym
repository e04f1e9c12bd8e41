cell t_tie
width 16
# Q2 sits one tie width from Q1, so the two ties share a side
device Q1 npn13G2 at 2.00,2.52 R0 pins E=E1
device Q2 npn13G2 at 4.10,2.52 R0 pins E=E2
tie VSS Q1 Q2
strap VSS Metal1 0.26 3.05,0 3.05,1.47
pin E1 Metal2 1.70,2.22 2.30,2.82
pin E2 Metal2 3.80,2.22 4.40,2.82
end
