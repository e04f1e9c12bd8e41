cell t_cutspace_top
width 16
via E Metal5 TopMetal1 2.00,2.52 array 2 1 0.84 0
end
