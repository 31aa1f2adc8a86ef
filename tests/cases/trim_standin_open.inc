* stand-in with OUT left out, so the measures find no vector
.param t_run=20.5u t_frame=40u
rb b 0 1k
voutref outref 0 1.5
