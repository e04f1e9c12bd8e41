cell t_truncated
width 16
strap A Metal1 0.20 1.00,1.50 3.00,1.50
