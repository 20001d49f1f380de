* stand-in for sqloop with known figures: Rin 5 kohm from a rest 0.7 V below vdd, and iref at 0.7 V for 10 uA
.subckt sqloop iin io iref vdd vss
Rin iin rest 5k
Vrest vdd rest 0.7
Rref iref vss 70k
Rio io vss 1meg
.ends sqloop
