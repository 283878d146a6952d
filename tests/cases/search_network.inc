* Code pins into an ideal comparator whose trip sits at code {trip}
vdd vdd 0 1.8
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
bcmp cmp 0 v = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / 1.8 > {trip} ? 1.8 : 0
rcmp cmp 0 1meg
