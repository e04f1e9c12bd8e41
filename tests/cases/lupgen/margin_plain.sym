cell t_margin_plain
width 16
strap A Metal1 0.20 0.09,1.50 1.09,1.50
end
