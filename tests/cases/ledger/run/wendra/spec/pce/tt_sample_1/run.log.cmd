cd run/wendra/spec/pce/tt_sample_1 && stdbuf -oL ngspice -b run.sp
