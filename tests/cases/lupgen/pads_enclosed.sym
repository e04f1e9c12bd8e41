cell t_pads_enclosed
width 16
# the strap already encloses the cut as V1_c and V1_c1 ask
strap P Metal1 0.60 1.50,2.00 2.50,2.00
via P Metal1 Metal2 2.00,2.00
end
