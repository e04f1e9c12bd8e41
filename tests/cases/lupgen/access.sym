cell t_access
width 16
# P2 HOLDS TWO METAL2 TRACKS ON ONE METAL3 TRACK, P1 ONE
pin P2 Metal2 1.58,1.79 2.30,2.00 input
pin P1 Metal2 2.90,1.79 3.40,2.10 input
# PS HOLDS TWO, BOTH UNDER A METAL3 STRAP ON ITS ONLY TRACK
pin PS Metal2 4.90,3.47 5.62,3.68 input
strap X Metal3 0.20 4.50,r8 6.50,r8
end
