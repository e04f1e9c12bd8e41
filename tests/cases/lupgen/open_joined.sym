cell t_open_joined
width 16
strap N Metal1 0.20 1.00,1.50 2.00,1.50
strap N Metal1 0.20 3.00,1.50 4.00,1.50
via N Metal1 Metal2 1.80,1.50
via N Metal1 Metal2 3.20,1.50
strap N Metal2 0.20 1.80,1.50 3.20,1.50
end
