* npn3x3: 1:8 npn13G2 centroid test cell
.subckt npn3x3 C1 B1 E1 C2 B2 E2 VSS
XQ1 C1 B1 E1 VSS npn13G2 Nx=1
XQ2A C2 B2 E2 VSS npn13G2 Nx=1
XQ2B C2 B2 E2 VSS npn13G2 Nx=1
XQ2C C2 B2 E2 VSS npn13G2 Nx=1
XQ2D C2 B2 E2 VSS npn13G2 Nx=1
XQ2E C2 B2 E2 VSS npn13G2 Nx=1
XQ2F C2 B2 E2 VSS npn13G2 Nx=1
XQ2G C2 B2 E2 VSS npn13G2 Nx=1
XQ2H C2 B2 E2 VSS npn13G2 Nx=1
.ends
