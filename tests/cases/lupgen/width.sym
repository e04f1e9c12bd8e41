cell t_width
width 16
# one wire per metal at its minimum width
strap A Metal1 0.16 1.00,1.50 3.00,1.50
strap B Metal2 0.20 1.00,2.50 3.00,2.50
strap C TopMetal1 1.64 4.00,2.50 6.50,2.50
end
