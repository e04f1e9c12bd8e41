cell t_short
width 16
strap A Metal1 0.20 1.00,1.00 2.00,1.00
strap B Metal1 0.20 2.00,1.00 3.00,1.00
end
