cell t_corner
width 16
# corners 0.13 apart in x and in y, 0.184 apart as the crow flies
strap A Metal1 0.20 1.00,1.00 2.00,1.00
strap B Metal1 0.20 2.13,1.33 3.13,1.33
end
