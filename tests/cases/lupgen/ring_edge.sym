cell t_ring_edge
width 16
# the ring's pSD 0.155 from the left edge
device R1 rppd at 1.315,2.00 R0 w=1u l=1u pins 1=A 2=B
strap A Metal1 0.30 1.50,1.72 2.10,1.72
strap B Metal1 0.30 1.50,2.97 2.10,2.97
ring VSS around R1
strap VSS Metal1 0.40 1.80,0 1.80,0.60
end
