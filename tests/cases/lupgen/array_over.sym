cell t_array_over
width 16
# ONE ROW MORE, ITS CUTS OVER THE TOP EDGE
via A Metal2 Metal3 2.00,3.15 array 1 6
end
