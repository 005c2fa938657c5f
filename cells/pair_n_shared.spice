* pair_n_shared: NMOS pair with a common source, 20/2 in 4 fingers, shared diffusion
.subckt pair_n_shared da ga db gb s VSS
XMA da ga s VSS sg13_hv_nmos w=20u l=2u ng=4
XMB db gb s VSS sg13_hv_nmos w=20u l=2u ng=4
.ends
