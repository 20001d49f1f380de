squaring loop law on SG13G2: Io against Iin, with io held at 0.60 V
.include law.sp
.param vdd=3.3 level=0.6
.end
