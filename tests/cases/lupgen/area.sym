cell t_area
width 16
# 0.30 by 0.30 on Metal1, 0.20 by 0.72 on Metal2
strap A Metal1 0.30 1.00,1.50 1.30,1.50
strap B Metal2 0.20 2.00,1.50 2.00,2.22
end
