cell t_margin_via
width 16
# Via1 on the VSS rail, its cut 0.11 from the bottom edge
via VSS Metal1 Metal2 5.00,0.205
strap VSS Metal2 0.20 4.60,0.205 5.40,0.205
end
