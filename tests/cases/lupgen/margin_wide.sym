cell t_margin_wide
width 16
strap B Metal1 0.40 6.57,1.50 7.57,1.50
end
