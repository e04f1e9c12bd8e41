cell t_device_own
width 16
device X1 rppd at 2.00,2.00 R0 w=2u pins 1=A 2=B
strap A Metal1 0.30 2.20,1.72 2.80,1.72
strap B Metal1 0.30 2.20,2.97 2.80,2.97
# 0.18 right of the device's own Metal1
strap D Metal1 0.20 3.68,2.00 3.68,3.00
end
