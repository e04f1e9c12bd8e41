cell t_grid_sub
width 16
strap A Metal1 0.20 1.0025,1.50 3.00,1.50
end
