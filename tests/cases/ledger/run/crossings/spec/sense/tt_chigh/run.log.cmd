cd run/crossings/spec/sense/tt_chigh && stdbuf -oL ngspice -b run.sp
