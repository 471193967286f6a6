cd run/crossings/spec/sense/ss_cold_clow && stdbuf -oL ngspice -b run.sp
