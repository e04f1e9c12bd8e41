cell t_fill_1
width 1
end
