* lna: 2.44 GHz low-noise amplifier with its cells

.include lna_core.sp
.include lna_det.sp
.include lna_detref.sp
.include lna_mux.sp
.include lna_top.sp
