cell t_route_boxed
width 16
# A INSIDE A METAL1 FRAME OF B UNDER A METAL2 PLATE OF B
strap A Metal1 0.20 2.80,r6 3.40,r6
strap B Metal1 0.20 2.20,1.90 3.90,1.90 3.90,3.60 2.20,3.60 2.20,1.90
strap B Metal2 1.90 3.05,1.80 3.05,3.70
via B Metal1 Metal2 3.75,1.90
strap A Metal1 0.20 5.80,r6 6.60,r6
route A
end
