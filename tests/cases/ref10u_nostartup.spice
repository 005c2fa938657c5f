* ref10u without its start-up, written by tests/cases/nostartup.tcl
.subckt ref10u VDD VSS EN IOUT
XMP1 pm1 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2 m=1
XMP2 pm2 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2 m=1
XMP3[1] pm3 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2 m=1
XMP3[0] pm3 pg VDD VDD sg13_hv_pmos w=12u l=6u ng=2 m=1
XMP4 nc pg VDD VDD sg13_hv_pmos w=2.4u l=6u ng=1 m=1
XMPB pc pc VDD VDD sg13_hv_pmos w=1u l=15u ng=1 m=1
XMP1C ng pc pm1 VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMP2C pg pc pm2 VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMP3C IOUT pc pm3 VDD sg13_hv_pmos w=20u l=1u ng=2 m=1
XMN2C pg nc n2 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
XMN1 ng ng va VSS sg13_hv_nmos w=80u l=6u ng=8 m=1
XMN2 n2 ng vb VSS sg13_hv_nmos w=80u l=6u ng=8 m=1
XMNB nc nc nx VSS sg13_hv_nmos w=1u l=10u ng=1 m=1
XMNA nx nx VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XMN5 pc nx VSS VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XQ1[3] va va VSS VSS npn13G2 Nx=1
XQ1[2] va va VSS VSS npn13G2 Nx=1
XQ1[1] va va VSS VSS npn13G2 Nx=1
XQ1[0] va va VSS VSS npn13G2 Nx=1
XQ2[31] vb vb ve VSS npn13G2 Nx=1
XQ2[30] vb vb ve VSS npn13G2 Nx=1
XQ2[29] vb vb ve VSS npn13G2 Nx=1
XQ2[28] vb vb ve VSS npn13G2 Nx=1
XQ2[27] vb vb ve VSS npn13G2 Nx=1
XQ2[26] vb vb ve VSS npn13G2 Nx=1
XQ2[25] vb vb ve VSS npn13G2 Nx=1
XQ2[24] vb vb ve VSS npn13G2 Nx=1
XQ2[23] vb vb ve VSS npn13G2 Nx=1
XQ2[22] vb vb ve VSS npn13G2 Nx=1
XQ2[21] vb vb ve VSS npn13G2 Nx=1
XQ2[20] vb vb ve VSS npn13G2 Nx=1
XQ2[19] vb vb ve VSS npn13G2 Nx=1
XQ2[18] vb vb ve VSS npn13G2 Nx=1
XQ2[17] vb vb ve VSS npn13G2 Nx=1
XQ2[16] vb vb ve VSS npn13G2 Nx=1
XQ2[15] vb vb ve VSS npn13G2 Nx=1
XQ2[14] vb vb ve VSS npn13G2 Nx=1
XQ2[13] vb vb ve VSS npn13G2 Nx=1
XQ2[12] vb vb ve VSS npn13G2 Nx=1
XQ2[11] vb vb ve VSS npn13G2 Nx=1
XQ2[10] vb vb ve VSS npn13G2 Nx=1
XQ2[9] vb vb ve VSS npn13G2 Nx=1
XQ2[8] vb vb ve VSS npn13G2 Nx=1
XQ2[7] vb vb ve VSS npn13G2 Nx=1
XQ2[6] vb vb ve VSS npn13G2 Nx=1
XQ2[5] vb vb ve VSS npn13G2 Nx=1
XQ2[4] vb vb ve VSS npn13G2 Nx=1
XQ2[3] vb vb ve VSS npn13G2 Nx=1
XQ2[2] vb vb ve VSS npn13G2 Nx=1
XQ2[1] vb vb ve VSS npn13G2 Nx=1
XQ2[0] vb vb ve VSS npn13G2 Nx=1
XR2A[99] va r2a_[98] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[98] r2a_[98] r2a_[97] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[97] r2a_[97] r2a_[96] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[96] r2a_[96] r2a_[95] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[95] r2a_[95] r2a_[94] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[94] r2a_[94] r2a_[93] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[93] r2a_[93] r2a_[92] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[92] r2a_[92] r2a_[91] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[91] r2a_[91] r2a_[90] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[90] r2a_[90] r2a_[89] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[89] r2a_[89] r2a_[88] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[88] r2a_[88] r2a_[87] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[87] r2a_[87] r2a_[86] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[86] r2a_[86] r2a_[85] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[85] r2a_[85] r2a_[84] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[84] r2a_[84] r2a_[83] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[83] r2a_[83] r2a_[82] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[82] r2a_[82] r2a_[81] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[81] r2a_[81] r2a_[80] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[80] r2a_[80] r2a_[79] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[79] r2a_[79] r2a_[78] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[78] r2a_[78] r2a_[77] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[77] r2a_[77] r2a_[76] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[76] r2a_[76] r2a_[75] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[75] r2a_[75] r2a_[74] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[74] r2a_[74] r2a_[73] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[73] r2a_[73] r2a_[72] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[72] r2a_[72] r2a_[71] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[71] r2a_[71] r2a_[70] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[70] r2a_[70] r2a_[69] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[69] r2a_[69] r2a_[68] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[68] r2a_[68] r2a_[67] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[67] r2a_[67] r2a_[66] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[66] r2a_[66] r2a_[65] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[65] r2a_[65] r2a_[64] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[64] r2a_[64] r2a_[63] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[63] r2a_[63] r2a_[62] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[62] r2a_[62] r2a_[61] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[61] r2a_[61] r2a_[60] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[60] r2a_[60] r2a_[59] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[59] r2a_[59] r2a_[58] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[58] r2a_[58] r2a_[57] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[57] r2a_[57] r2a_[56] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[56] r2a_[56] r2a_[55] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[55] r2a_[55] r2a_[54] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[54] r2a_[54] r2a_[53] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[53] r2a_[53] r2a_[52] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[52] r2a_[52] r2a_[51] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[51] r2a_[51] r2a_[50] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[50] r2a_[50] r2a_[49] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[49] r2a_[49] r2a_[48] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[48] r2a_[48] r2a_[47] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[47] r2a_[47] r2a_[46] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[46] r2a_[46] r2a_[45] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[45] r2a_[45] r2a_[44] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[44] r2a_[44] r2a_[43] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[43] r2a_[43] r2a_[42] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[42] r2a_[42] r2a_[41] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[41] r2a_[41] r2a_[40] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[40] r2a_[40] r2a_[39] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[39] r2a_[39] r2a_[38] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[38] r2a_[38] r2a_[37] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[37] r2a_[37] r2a_[36] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[36] r2a_[36] r2a_[35] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[35] r2a_[35] r2a_[34] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[34] r2a_[34] r2a_[33] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[33] r2a_[33] r2a_[32] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[32] r2a_[32] r2a_[31] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[31] r2a_[31] r2a_[30] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[30] r2a_[30] r2a_[29] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[29] r2a_[29] r2a_[28] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[28] r2a_[28] r2a_[27] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[27] r2a_[27] r2a_[26] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[26] r2a_[26] r2a_[25] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[25] r2a_[25] r2a_[24] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[24] r2a_[24] r2a_[23] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[23] r2a_[23] r2a_[22] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[22] r2a_[22] r2a_[21] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[21] r2a_[21] r2a_[20] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[20] r2a_[20] r2a_[19] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[19] r2a_[19] r2a_[18] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[18] r2a_[18] r2a_[17] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[17] r2a_[17] r2a_[16] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[16] r2a_[16] r2a_[15] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[15] r2a_[15] r2a_[14] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[14] r2a_[14] r2a_[13] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[13] r2a_[13] r2a_[12] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[12] r2a_[12] r2a_[11] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[11] r2a_[11] r2a_[10] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[10] r2a_[10] r2a_[9] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[9] r2a_[9] r2a_[8] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[8] r2a_[8] r2a_[7] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[7] r2a_[7] r2a_[6] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[6] r2a_[6] r2a_[5] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[5] r2a_[5] r2a_[4] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[4] r2a_[4] r2a_[3] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[3] r2a_[3] r2a_[2] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[2] r2a_[2] r2a_[1] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[1] r2a_[1] r2a_[0] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2A[0] r2a_[0] VSS VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[79] vb r2b_[78] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[78] r2b_[78] r2b_[77] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[77] r2b_[77] r2b_[76] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[76] r2b_[76] r2b_[75] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[75] r2b_[75] r2b_[74] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[74] r2b_[74] r2b_[73] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[73] r2b_[73] r2b_[72] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[72] r2b_[72] r2b_[71] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[71] r2b_[71] r2b_[70] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[70] r2b_[70] r2b_[69] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[69] r2b_[69] r2b_[68] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[68] r2b_[68] r2b_[67] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[67] r2b_[67] r2b_[66] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[66] r2b_[66] r2b_[65] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[65] r2b_[65] r2b_[64] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[64] r2b_[64] r2b_[63] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[63] r2b_[63] r2b_[62] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[62] r2b_[62] r2b_[61] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[61] r2b_[61] r2b_[60] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[60] r2b_[60] r2b_[59] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[59] r2b_[59] r2b_[58] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[58] r2b_[58] r2b_[57] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[57] r2b_[57] r2b_[56] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[56] r2b_[56] r2b_[55] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[55] r2b_[55] r2b_[54] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[54] r2b_[54] r2b_[53] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[53] r2b_[53] r2b_[52] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[52] r2b_[52] r2b_[51] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[51] r2b_[51] r2b_[50] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[50] r2b_[50] r2b_[49] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[49] r2b_[49] r2b_[48] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[48] r2b_[48] r2b_[47] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[47] r2b_[47] r2b_[46] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[46] r2b_[46] r2b_[45] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[45] r2b_[45] r2b_[44] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[44] r2b_[44] r2b_[43] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[43] r2b_[43] r2b_[42] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[42] r2b_[42] r2b_[41] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[41] r2b_[41] r2b_[40] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[40] r2b_[40] r2b_[39] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[39] r2b_[39] r2b_[38] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[38] r2b_[38] r2b_[37] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[37] r2b_[37] r2b_[36] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[36] r2b_[36] r2b_[35] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[35] r2b_[35] r2b_[34] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[34] r2b_[34] r2b_[33] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[33] r2b_[33] r2b_[32] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[32] r2b_[32] r2b_[31] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[31] r2b_[31] r2b_[30] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[30] r2b_[30] r2b_[29] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[29] r2b_[29] r2b_[28] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[28] r2b_[28] r2b_[27] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[27] r2b_[27] r2b_[26] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[26] r2b_[26] r2b_[25] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[25] r2b_[25] r2b_[24] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[24] r2b_[24] r2b_[23] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[23] r2b_[23] r2b_[22] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[22] r2b_[22] r2b_[21] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[21] r2b_[21] r2b_[20] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[20] r2b_[20] r2b_[19] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[19] r2b_[19] r2b_[18] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[18] r2b_[18] r2b_[17] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[17] r2b_[17] r2b_[16] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[16] r2b_[16] r2b_[15] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[15] r2b_[15] r2b_[14] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[14] r2b_[14] r2b_[13] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[13] r2b_[13] r2b_[12] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[12] r2b_[12] r2b_[11] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[11] r2b_[11] r2b_[10] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[10] r2b_[10] r2b_[9] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[9] r2b_[9] r2b_[8] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[8] r2b_[8] r2b_[7] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[7] r2b_[7] r2b_[6] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[6] r2b_[6] r2b_[5] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[5] r2b_[5] r2b_[4] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[4] r2b_[4] r2b_[3] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[3] r2b_[3] r2b_[2] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[2] r2b_[2] r2b_[1] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[1] r2b_[1] r2b_[0] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR2B[0] r2b_[0] VSS VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[9] ve r1_[8] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[8] r1_[8] r1_[7] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[7] r1_[7] r1_[6] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[6] r1_[6] r1_[5] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[5] r1_[5] r1_[4] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[4] r1_[4] r1_[3] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[3] r1_[3] r1_[2] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[2] r1_[2] r1_[1] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[1] r1_[1] r1_[0] VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XR1[0] r1_[0] VSS VSS rppd w=1e-6 l=10.9e-6 m=1 b=0
XMPI enb EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMNI enb EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XMPD1 pg EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMND1 ng enb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends
