cell t_margin_layers
width 16
# E1 has one shape per checked layer, each at its layer's edge margin
device E1 rppd at 0,0.50 R0 w=3u pins 1=T
strap T Metal1 0.30 2.05,0.65 2.35,0.65
end
