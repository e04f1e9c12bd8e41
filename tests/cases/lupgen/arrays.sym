cell t_arrays
width 16
via A Metal1 Metal2 1.00,1.00 array 4 4
via B Metal1 Metal2 4.00,1.00 array 3 4
via C Metal1 Metal3 1.00,3.80 array 2 1
end
