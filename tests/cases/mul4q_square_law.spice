* mul4q of ideal square-law loops, ideal copies at the block's ratio 0.95 and an ideal path B at twice its input.
* K = 400 uA/V^2 in the bias pair, L1 and L2 and 200 in L3 and L4, no body effect, no channel-length modulation.
.subckt mul4q ix iy iout iref vdd vss
Vsense iref vss 0
Fbias vdd gn Vsense 1
M1 gn gn s s nsquare w=40 l=10
M2 gp gp s s psquare w=40 l=10
Vlevel gp vss 0.2
Vix ix vss 0
Viy iy vss 0
M3 vdd gn s1 s1 nsquare w=40 l=10
M4 iout gp s1 s1 psquare w=40 l=10
M5 vdd gn s2 s2 nsquare w=40 l=10
M6 iout gp s2 s2 psquare w=40 l=10
F2x s2 vss Vix 0.95
F2y s2 vss Viy 0.95
M7 vdd gn s3 s3 nsquare w=20 l=10
M8 b gp s3 s3 psquare w=20 l=10
F3 s3 vss Vix 0.475
M9 vdd gn s4 s4 nsquare w=20 l=10
M10 b gp s4 s4 psquare w=20 l=10
F4 s4 vss Viy 0.475
Vb b bhold 0
Vhold bhold vss 0.3
Fb iout vss Vb 2
.ends mul4q
.model nsquare nmos level=1 vto=0.3 kp=200u lambda=0 gamma=0
.model psquare pmos level=1 vto=-0.3 kp=200u lambda=0 gamma=0
