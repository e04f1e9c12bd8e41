cell t_route_two
width 16
# A ON TWO ROWS, B BETWEEN THEM ON METAL1
strap A Metal1 0.20 1.00,r3 1.80,r3
strap A Metal1 0.20 5.50,r8 6.30,r8
strap B Metal1 0.20 0.80,r6 6.80,r6
route A
end
