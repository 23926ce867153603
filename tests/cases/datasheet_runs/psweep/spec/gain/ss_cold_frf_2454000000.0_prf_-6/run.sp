* synthetic run.sp
.param vdd=1.0
.param frf=2.454e9
.param prf=-40
.include cells.spice
.param frf=2454000000.0
.param prf=-6
.end
