cell t_pads
width 16
via P Metal1 Metal3 2.00,2.00
via Q Metal4 TopMetal1 5.00,2.52
end
