cd run/wendra/spec/pce/tt && stdbuf -oL ngspice -b run.sp
