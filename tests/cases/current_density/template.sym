site lup_site 0.48 10.08

tracks Metal1 0.42 0.21
tracks Metal2 0.48 0.24
tracks Metal3 0.42 0.21

strap VSS Metal1 0.62 across 0 ground
strap VCC Metal1 0.62 across 10.08 power
strap VEE Metal3 2.10 across 0 ground
strap VCS Metal3 0.20 across r3 signal
end
