* phase generator edge timing in the converter, every enable loaded
.include phase_gen_loaded.sp
.end
