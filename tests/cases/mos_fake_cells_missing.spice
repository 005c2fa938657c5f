* stand-ins for the MOS test cells with known answers: exponential devices
* whose gm/Id is the inverse of the slope voltage
.subckt mirror_p pm1 pm2 pm3 pg VDD VSS
BP2 VDD pm2 I = 5u * exp((v(VDD) - v(pg) - 1.0) / 0.25)
BP1 VDD pm1 I = 1.01 * 5u * exp((v(VDD) - v(pg) - 1.0) / 0.25)
BP3 VDD pm3 I = 2 * 0.99 * 5u * exp((v(VDD) - v(pg) - 1.0) / 0.25)
.ends

.subckt mirror_n sb ms VSS
BN1 sb VSS I = 0.1u * exp((v(sb) - v(VSS) - 0.5) / 0.04)
BN2 ms VSS I = 12 * 1.02 * 0.1u * exp((v(sb) - v(VSS) - 0.5) / 0.04)
.ends

.subckt pair_n_sep ng va n2 vb VSS
BM1 ng va I = 5u * exp((v(ng) - v(va) - 0.8) / 0.05)
BM2 n2 vb I = 1.02 * 5u * exp((v(ng) - v(vb) - 0.8) / 0.05)
.ends

.subckt ring_nwell_test d g VDD VSS
BMP VDD d I = 5u * exp((v(VDD) - v(g) - 0.9) / 0.05)
.ends

* the exponentials need a start near their solution, at the bench's own nodes
.nodeset v(p)=2.3 v(sb)=0.5 v(ng)=0.8 v(a)=0.7 v(b)=0.7 v(d)=2.4
