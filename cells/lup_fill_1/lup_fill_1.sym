cell lup_fill_1
width 1
end
