cell t_tie_uneven
width 16
# Q3's tie is 0.60 um wide at the top and 0.50 um elsewhere
device Q3 npn13G2 at 2.00,2.42 R0 pins E=E3
pin E3 Metal2 1.70,2.12 2.30,2.72
tie VSS Q3
end
