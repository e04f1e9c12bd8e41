cell t_coords
width 32
strap A Metal1 0.20 s3,r18 c2,r18 c2,r10+0.05 1.44,r10-0.05
end
