cell t_keepout_touch
width 16
keepout Metal2 2.00,1.00 3.00,2.00
strap N Metal2 0.20 1.00,1.50 2.00,1.50
end
