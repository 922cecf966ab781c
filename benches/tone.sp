Banhold tone, 128 held samples of 4.6875 MHz at 40 MS/s
.include $ROOT/spice/th_top.sp
.include $ROOT/spice/th_open.sp

.param fin=4.6875e6 peak=0.125 period=25n
.include $ROOT/benches/tone_body.inc
