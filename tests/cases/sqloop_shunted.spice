* the ideal square-law sqloop with 2 kohm from iin to its own quiescent voltage, so that Rin falls to a fifth of (13)
.subckt sqloop iin io iref vdd vss
Vsense iref vss 0
Fbias vdd gn Vsense 1
M1 gn gn s s nsquare w=10 l=10
M2 gp gp s s psquare w=10 l=10
Vlevel gp vss 0.2
M3 vdd gn iin iin nsquare w=10 l=10
M4 io gp iin iin psquare w=10 l=10
Rshunt iin quiet 2k
Vquiet quiet vss 0.81623
.ends sqloop
.model nsquare nmos level=1 vto=0.3 kp=200u lambda=0 gamma=0
.model psquare pmos level=1 vto=-0.3 kp=200u lambda=0 gamma=0
