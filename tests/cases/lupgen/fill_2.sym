cell t_fill_2
width 2
end
