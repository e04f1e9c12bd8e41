cell t_wide_m2
width 16
# a 0.40 wire beside a 0.20 wire, 0.24 apart over a run of 2.00
strap A Metal2 0.40 1.00,1.00 3.00,1.00
strap B Metal2 0.20 1.00,1.54 3.00,1.54
end
