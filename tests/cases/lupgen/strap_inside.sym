cell t_strap_inside
width 16
# ENDS AT THE RIGHT MARGIN, HALF OF MN_B FROM THE EDGE
strap S Metal2 0.20 5.00,r8 7.575,r8
end
