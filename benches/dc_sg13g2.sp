mul4q dc on SG13G2: the SKY130 deck with iout held at 0.60 V
.include dc.sp
.param level=0.6
.end
