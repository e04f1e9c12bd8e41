cell t_route_detour
width 16
# B BLOCKS A'S ROW, AND C THE ROW ABOVE, SO THE SHORTER DETOUR IS ONE ROW DOWN
strap A Metal1 0.20 1.00,r5 1.60,r5
strap A Metal1 0.20 5.80,r5 6.40,r5
strap B Metal1 0.20 2.40,r5 5.00,r5
strap C Metal1 0.20 2.40,r6 5.00,r6
route A
end
