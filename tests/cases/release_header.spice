* corner parameters for the release bench's known answers
.param vdd=1.8
.param vcm=0.9
.param vrefp=1.4
.param vrefn=0.4
