cell lup_route20
width 154

# HBT COLUMN
# Origins sit on Metal2 tracks at the template's column centre, so three Metal2 tracks cross every
# terminal. No ring is drawn, because the PCell's own substrate tie is the ptap that the kit's DRC asks for.
device Q1 npn13G2 at c8,4.80 R0 Nx=1 pins C=N1 B=IN E=E1
device Q2 npn13G2 at c23,4.80 R0 Nx=1 pins C=N2 B=N1 E=E2
device Q3 npn13G2 at c38,4.80 R0 Nx=1 pins C=N3 B=N2 E=E3
device Q4 npn13G2 at c53,4.80 R0 Nx=1 pins C=N4 B=N3 E=E4
device Q5 npn13G2 at c68,4.80 R0 Nx=1 pins C=N5 B=N4 E=E5
device Q6 npn13G2 at c83,4.80 R0 Nx=1 pins C=N6 B=N5 E=E6
device Q7 npn13G2 at c98,4.80 R0 Nx=1 pins C=N7 B=N6 E=E7
device Q8 npn13G2 at c113,4.80 R0 Nx=1 pins C=N8 B=N7 E=E8
device Q9 npn13G2 at c128,4.80 R0 Nx=1 pins C=N9 B=N8 E=E9
device Q10 npn13G2 at c143,4.80 R0 Nx=1 pins C=OUT B=N9 E=E10

# PINS
pin IN Metal2 c2-0.10,0.60 c2+0.10,1.40 input
pin E1 Metal2 c12-0.10,0.60 c12+0.10,1.40 output
pin E2 Metal2 c27-0.10,0.60 c27+0.10,1.40 output
pin E3 Metal2 c42-0.10,0.60 c42+0.10,1.40 output
pin E4 Metal2 c57-0.10,0.60 c57+0.10,1.40 output
pin E5 Metal2 c72-0.10,0.60 c72+0.10,1.40 output
pin E6 Metal2 c87-0.10,0.60 c87+0.10,1.40 output
pin E7 Metal2 c102-0.10,0.60 c102+0.10,1.40 output
pin E8 Metal2 c117-0.10,0.60 c117+0.10,1.40 output
pin E9 Metal2 c132-0.10,0.60 c132+0.10,1.40 output
pin E10 Metal2 c147-0.10,0.60 c147+0.10,1.40 output
pin OUT Metal2 c152-0.10,8.50 c152+0.10,9.30 output

# ROUTED NETS
route IN OUT
route N1 N2 N3 N4 N5 N6 N7 N8 N9
route E1 E2 E3 E4 E5 E6 E7 E8 E9 E10
end
