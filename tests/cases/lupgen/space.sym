cell t_space
width 16
# METAL1 PAIR 0.18 APART
strap A Metal1 0.20 1.00,1.00 3.00,1.00
strap B Metal1 0.20 1.00,1.38 3.00,1.38

# METAL2 PAIR 0.21 APART
strap C Metal2 0.20 1.00,2.00 3.00,2.00
strap D Metal2 0.20 1.00,2.41 3.00,2.41

# TOPMETAL1 PAIR 1.64 APART
strap E TopMetal1 1.64 1.82,1.00 1.82,4.00
strap F TopMetal1 1.64 5.10,1.00 5.10,4.00
end
