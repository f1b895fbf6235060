* stopband bench with RELTOL ten times tighter and trtol 7, to compare with the sign-off's figures
.include benches/stopband.sp
.option xtrtol=7 reltol=1e-4
