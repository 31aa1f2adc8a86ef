* stand-in for the front end: OUT - OUTREF follows the field one frame late, gain set by the code,
* and stays at zero until the first frame is held
.param t_run=20.5u t_frame=40u
tdelay b 0 bd 0 z0=1k td={t_frame}
rterm bd 0 1k
bout out outref v=v(bd) * {8.16e-3*plate_gain*(1+0.005*(trim_code-16))} * (time > {t_run+t_frame+10u})
voutref outref 0 1.5
rout out 0 100k
