cell t_bad_axis
width 16
strap A Metal1 0.20 r3,1.00 2.00,1.00
end
