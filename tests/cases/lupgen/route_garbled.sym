cell t_route_garbled
width 16
strap A Metal1 0.20 1.00,r4 1.60,r4
route
end
