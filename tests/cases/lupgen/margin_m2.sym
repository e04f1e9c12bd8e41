cell t_margin_m2
width 16
strap C Metal2 0.20 3.00,0.105 3.00,1.105
end
