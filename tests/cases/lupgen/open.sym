cell t_open
width 16
strap N Metal1 0.20 1.00,1.50 2.00,1.50
strap N Metal1 0.20 3.00,1.50 4.00,1.50
end
