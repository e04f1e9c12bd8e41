cell t_pin
width 16
# exactly one Mn_a wire's room around track c1
pin A Metal2 0.62,1.00 0.82,2.00 input
end
