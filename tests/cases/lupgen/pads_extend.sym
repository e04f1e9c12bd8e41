cell t_pads_extend
width 16
via P Metal1 Metal2 2.00,2.00 extend down
end
