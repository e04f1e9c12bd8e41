cell t_band
width 16
# ends where the reserved band begins
strap N Metal3 0.30 1.00,2.06 3.00,2.06
end
