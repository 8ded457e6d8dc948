* the leaf cells of nicbuf
.include ../circuits/ctrl.sp
.include ../circuits/bankdrive.sp
.include ../circuits/rangedrive.sp
.include ../circuits/bias.sp
.include ../circuits/cb.sp
.include ../circuits/ota1.sp
.include ../circuits/ota2.sp
.include ../circuits/cbank.sp
.include ../circuits/rnet.sp
.include ../circuits/dcoc.sp
