* stand-in for ref10u whose every operating point is the dead core: the probed
* nets sit on resistor dividers and IOUT sources 1 nA at 1 V
.subckt ref10u VDD VSS EN IOUT
RVA va VSS 1meg
RVB vb VSS 1meg
RVE ve VSS 1meg
RNG ng VSS 1meg
RPG VDD pg 1meg
RPGL pg VSS 1meg
RPC pc VSS 1meg
RNC nc VSS 1meg
RN2 n2 VSS 1meg
RSU VDD su 1meg
REN EN VSS 1meg
ROUT VDD IOUT 2.3g
.ends
