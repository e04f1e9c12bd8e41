cell t_width_over
width 10001
end
