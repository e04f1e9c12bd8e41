cell t_cutspace
width 16
# CUTS AT THEIR SMALLEST SPACE
via A Metal1 Metal2 1.00,1.00 array 2 1 0.41 0
via B Metal2 Metal3 3.00,1.00 array 2 1 0.41 0

# ARRAYS ABOVE THREE BY THREE
via C Metal1 Metal2 1.00,2.50 array 4 4 0.48 0.48
via D Metal2 Metal3 4.00,3.00 array 4 4 0.48 0.41
end
