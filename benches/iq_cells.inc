* the leaf cells of nicbuf_iq
.include cells.inc
.include ../circuits/iqbias.sp
.include ../circuits/gm.sp
.include ../circuits/lo.sp
.include ../circuits/mixer.sp
