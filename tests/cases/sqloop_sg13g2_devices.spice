* sqloop on SG13G2, its devices as the extraction names them, without wiring
.subckt sqloop iin io iref vdd vss
X0 iref iref vss vss sg13_hv_nmos w=2u l=2u
X1 gp gp s s sg13_hv_pmos w=4.5u l=0.9u
X2 vss iref vss vss sg13_hv_nmos w=2u l=2u
X3 iin gp io iin sg13_hv_pmos w=4.5u l=0.9u
X4 vss iref iref vss sg13_hv_nmos w=2u l=2u
X5 vss iref vss vss sg13_hv_nmos w=2u l=2u
X6 vss iref gp vss sg13_hv_nmos w=2u l=2u
X7 io gp iin iin sg13_hv_pmos w=4.5u l=0.9u
X8 s gp gp s sg13_hv_pmos w=4.5u l=0.9u
X9 vdd vdd s vss sg13_hv_nmos w=1.5u l=0.9u
X10 gp iref vss vss sg13_hv_nmos w=2u l=2u
X11 vdd vdd iin vss sg13_hv_nmos w=1.5u l=0.9u
.ends
