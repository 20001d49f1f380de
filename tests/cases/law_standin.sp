* stand-in for sqloop in the law bench: io gives square * Iin^2 / (16 IB) + quiescent * IB + linear * Iin / 2
.subckt sqloop iin io iref vdd vss
.param ib=10u
Vsense iin vss 0.7
Bout vss io I = {square} * i(Vsense) * i(Vsense) / (16 * ib) + {quiescent} * ib + {linear} * i(Vsense) / 2
Rref iref vss 10k
Rvdd vdd vss 100k
.ends sqloop
