ref10u deck without a control block
XDUT vdd 0 en iout ref10u
VDD vdd 0 {vdd}
