* Channel fixture

* Sensor with its leakage
* The diode carries the deep n-well sensor's leakage with its shot noise, 0.2 pA at 27 C
* rising to 50 pA at 70 C, so hot benches see the worst leakage that the channel must take.
Csensor sense 0 220f
Dsensor 0 sense sensorleak
.model sensorleak d is=0.2p eg=1.14 xti=0 tnom=27 cjo=0 n=1

* Sensor charge pulse
.param qsig=0 tsig=10u wsig=10n
Isignal sense 0 dc 0 ac 0 pulse(0 {qsig*1.602e-19/(wsig+2n)} {tsig} 2n 2n {wsig} 1)

* Test-pulse high level through its source impedance
.param vinjh=1.2
Vinjh vinjh_src 0 dc {vinjh} ac 0
Rinjh vinjh_src vinjh 1k
Rinjl vinjl_src vinjl 1k

* Channel
xchan vdd 0 sense vinjh vinjl inj_in rst_in t3_in t2_in t1_in t0_in disc tulip_pixel

* Next stage on DISC
xload disc 0 0 vdd vdd disc_load sky130_fd_sc_hd__inv_1
Cload disc_load 0 5f
