* sqloop of ideal square-law devices: K = 100 uA/V^2 each, no body effect, no channel-length modulation
.subckt sqloop iin io iref vdd vss
Vsense iref vss 0
Fbias vdd gn Vsense 1
M1 gn gn s s nsquare w=10 l=10
M2 gp gp s s psquare w=10 l=10
Vlevel gp vss 0.2
M3 vdd gn iin iin nsquare w=10 l=10
M4 io gp iin iin psquare w=10 l=10
.ends sqloop
.model nsquare nmos level=1 vto=0.3 kp=200u lambda=0 gamma=0
.model psquare pmos level=1 vto=-0.3 kp=200u lambda=0 gamma=0
