cd run/wendra/spec/function/tt && stdbuf -oL ngspice -b run.sp
