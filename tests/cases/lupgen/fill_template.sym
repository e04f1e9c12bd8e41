# row with a VSS strap that no rail via joins to its rail
site t_site 0.48 10.08

tracks Metal1 0.42 0.21
tracks Metal2 0.48 0.24
tracks Metal3 0.42 0.21

strap VSS Metal1 0.62 across 0 ground
strap VCC Metal1 0.62 across 10.08 power
strap VSS Metal3 2.10 across 0 ground
strap VCC Metal3 2.10 across 10.08 power
strap VB Metal3 0.20 across r3 signal

railvia VCC Metal1 Metal3 9.875 every 4 from 2 extend down
end
