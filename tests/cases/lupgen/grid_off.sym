cell t_grid_off
width 16
strap A Metal1 0.20 1.002,1.50 3.00,1.50
end
