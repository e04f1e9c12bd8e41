cell t_fill_4
width 4
end
