cell t_wide
width 16
# a 0.40 wire beside a 0.20 wire, 0.22 apart over a run of 2.00
strap A Metal1 0.40 1.00,1.00 3.00,1.00
strap B Metal1 0.20 1.00,1.52 3.00,1.52
end
