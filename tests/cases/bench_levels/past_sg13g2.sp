squaring loop law on SG13G2 with io held 1 mV above the kit's output level
.include ../../../benches/law.sp
.param vdd=3.3 level=0.601
.end
