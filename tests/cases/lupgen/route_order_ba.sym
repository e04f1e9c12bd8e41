cell t_route_order
width 16
# A AND B CROSS, SO ONE OF THEM MUST STEP ROUND THE OTHER
strap A Metal1 0.20 1.00,r4 1.60,r4
strap A Metal1 0.20 5.80,r7 6.40,r7
strap B Metal1 0.20 1.00,r7 1.60,r7
strap B Metal1 0.20 5.80,r4 6.40,r4
route B A
end
