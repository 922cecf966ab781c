Banhold tone near Nyquist, 128 held samples of 19.0625 MHz at 40 MS/s
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

.param fin=19.0625e6 peak=0.125 period=25n
.include $ROOT/benches/tone_body.inc
