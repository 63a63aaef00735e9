* device that the kit does not have
vd d 0 1
xm0 d d 0 0 nothing w=1u l=1u
.op
.end
