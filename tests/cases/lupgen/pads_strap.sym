cell t_pads_strap
width 16
# the Metal2 pad joins a strap, so it needs no length for area
via P Metal1 Metal2 2.00,2.00
strap P Metal2 0.20 2.00,2.00 2.00,3.00
end
