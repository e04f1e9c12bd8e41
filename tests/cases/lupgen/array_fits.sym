cell t_array_fits
width 16
# FIVE ROWS OF VIA2 WHOSE METAL2 PAD ENDS AT THE TOP MARGIN
via A Metal2 Metal3 2.00,3.15 array 1 5
end
