* a made-up corner library with one mismatch twin
.LIB mos_ss
.param a = 1
.ENDL mos_ss
.LIB mos_ss_mismatch
.param a = 1
.ENDL mos_ss_mismatch
.LIB dio_ss
.param b = 1
.ENDL dio_ss
