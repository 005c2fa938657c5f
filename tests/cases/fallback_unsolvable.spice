* stand-in for ref10u that no strategy can solve: two sources in a loop hold
* one node at two voltages
.subckt ref10u VDD VSS EN IOUT
VA VDD x 1
VB x VDD 2
RVA va VSS 1meg
RVB vb VSS 1meg
RVE ve VSS 1meg
RNG ng VSS 1meg
RPG pg VSS 1meg
RPC pc VSS 1meg
RNC nc VSS 1meg
RN2 n2 VSS 1meg
RSU su VSS 1meg
ROUT IOUT VSS 100k
.ends
