npn3x3 delta-VBE, 5 uA into each diode-connected group
X1 c1 c1 0 c2 c2 0 0 npn3x3
I1 0 c1 5u
I2 0 c2 5u

.control
op
let dvbe = 1000 * (v(c1) - v(c2))
let vbe = 1000 * v(c1)
echo "dvbe_mv = $&dvbe"
echo "vbe1_mv = $&vbe"
.endc
.end
