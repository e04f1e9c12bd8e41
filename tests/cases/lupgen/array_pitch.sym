cell t_array_pitch
width 16
via A Metal1 Metal2 1.74,1.04 array 3 3 0 0
end
