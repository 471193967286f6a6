cd run/wendra/faults/rect_gate_coupling_same_side/run/spec/function/tt && stdbuf -oL ngspice -b run.sp
