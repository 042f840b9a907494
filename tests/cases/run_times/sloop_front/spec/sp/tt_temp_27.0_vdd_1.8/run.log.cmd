cd /work/sloop-front/build/signoff/sloop_front/spec/sp/tt_temp_27.0_vdd_1.8 && stdbuf -oL ngspice -b /work/sloop-front/build/signoff/sloop_front/spec/sp/tt_temp_27.0_vdd_1.8/run.sp
