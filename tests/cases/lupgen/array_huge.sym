cell t_array_huge
width 16
via A Metal1 Metal2 1.74,1.04 array 11 99999
end
