cell t_twopiece
width 16
# two Metal1 pieces of N, 0.18 apart, joined on Metal2
strap N Metal1 0.20 1.00,1.50 2.00,1.50
strap N Metal1 0.20 2.18,1.50 3.18,1.50
via N Metal1 Metal2 1.20,1.50
via N Metal1 Metal2 2.98,1.50
strap N Metal2 0.20 1.20,1.50 2.98,1.50
end
