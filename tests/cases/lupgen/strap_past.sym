cell t_strap_past
width 16
# ENDS ONE GRID STEP PAST THE RIGHT EDGE
strap S Metal2 0.20 5.00,r8 7.685,r8
end
