* pair_n_sep: MN1 and MN2 of ref10u, 80/6 in 8 fingers, separate diffusions
.subckt pair_n_sep ng va n2 vb VSS
XMN1 ng ng va VSS sg13_hv_nmos w=80u l=6u ng=8
XMN2 n2 ng vb VSS sg13_hv_nmos w=80u l=6u ng=8
.ends
