cd /work/main/cal_ss/spec/calibration/ss_cold && stdbuf -oL ngspice -b /work/main/cal_ss/spec/calibration/ss_cold/run.sp
