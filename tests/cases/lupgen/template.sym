# short row for the lupgen tests
site t_site 0.48 5.04

tracks Metal1 0.42 0.21
tracks Metal2 0.48 0.24
tracks Metal3 0.42 0.21

strap VSS Metal1 0.62 across 0 ground
strap VCC Metal1 0.62 across 5.04 power

reserve Metal3 5 6 band

tap ptap width 0.36 metal 0.26 pitch 0.60 psd 0.10 clear 0.50
end
