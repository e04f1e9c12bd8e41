cell lup_fill_8
width 8
end
