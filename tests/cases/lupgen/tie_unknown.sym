cell t_tie_unknown
width 16
device Q1 npn13G2 at 2.00,2.52 R0 pins E=E1
pin E1 Metal2 1.70,2.22 2.30,2.82
tie VSS Q1 Q9
end
