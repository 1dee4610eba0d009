* ------------------------------------------------------------------------
* tests/cases/trim_bench_header.sp
* Header for the trim bench on the stand-in
* ------------------------------------------------------------------------
.param vdd=3.3
