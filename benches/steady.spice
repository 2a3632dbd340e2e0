* Steady supply and mid code

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Rsupply supply vdd 10
Cdecouple vdd 0 100p

* Logic inputs at mid code, reset released
Vrst rst_src 0 0
Rrst rst_src rst_in 1k
Vt3 t3_src 0 {vdd}
Rt3 t3_src t3_in 1k
Vt2 t2_src 0 0
Rt2 t2_src t2_in 1k
Vt1 t1_src 0 0
Rt1 t1_src t1_in 1k
Vt0 t0_src 0 0
Rt0 t0_src t0_in 1k
