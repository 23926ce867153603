* synthetic run.sp
.param vdd=1.0
.param frf=2454000000.0
.param prf=-20
.include cells.spice
.param frf=2.454e9
.param prf=-40
.param lg=1.7n ls=4.8n
.control
.endc
.param vdd=1.0
.param frf=2454000000.0
.param prf=-20
.end
