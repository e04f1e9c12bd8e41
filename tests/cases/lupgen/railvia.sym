cell t_railvia
width 32
end
