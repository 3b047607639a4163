cd /work/main/cal_ff/spec/calibration/ff_hot && stdbuf -oL ngspice -b /work/main/cal_ff/spec/calibration/ff_hot/run.sp
