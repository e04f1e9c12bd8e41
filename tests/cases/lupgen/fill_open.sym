cell t_fill_open
width 2
# a VCC wire that neither the rail nor the strap reaches
strap VCC Metal2 0.20 c0,4.00 c0,4.72
end
