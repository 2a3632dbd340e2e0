tulip_cal co-simulation smoke test
.include build/tests/kit_tt.spice
.temp 27

* Supply
vsupply vdd_source 0 1.8
rsupply vdd_source vdd 10
csupply vdd 0 10p

* Controller in Icarus with its own clock and power-on reset
acal [disc_d] [t3_d t2_d t1_d t0_d inj_d rst_d done_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["build/cosim/tulip_cal_cosim.vvp"]
+ delay=1u

* Logic levels with real edges
adrive [t3_d t2_d t1_d t0_d inj_d rst_d done_d] [t3_s t2_s t1_s t0_s inj_s rst_s done_s] drive
.model drive dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f
+ t_rise=1.5n t_fall=1.5n

* Source impedance into the boundary inverters
rt3 t3_s t3_in 1k
rt2 t2_s t2_in 1k
rt1 t1_s t1_in 1k
rt0 t0_s t0_in 1k
rinj inj_s inj_in 1k
rrst rst_s rst_in 1k
rdone done_s done_in 1k

* Boundary inverters, outputs active low
xinv_t3 t3_in 0 0 vdd vdd t3b sky130_fd_sc_hd__inv_1
xinv_t2 t2_in 0 0 vdd vdd t2b sky130_fd_sc_hd__inv_1
xinv_t1 t1_in 0 0 vdd vdd t1b sky130_fd_sc_hd__inv_1
xinv_t0 t0_in 0 0 vdd vdd t0b sky130_fd_sc_hd__inv_1
xinv_inj inj_in 0 0 vdd vdd injb sky130_fd_sc_hd__inv_1
xinv_rst rst_in 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_1
xinv_done done_in 0 0 vdd vdd doneb sky130_fd_sc_hd__inv_1

* Wire loads
ct3 t3b 0 5f
ct2 t2b 0 5f
ct1 t1b 0 5f
ct0 t0b 0 5f
cinj injb 0 5f
crst rstb 0 5f
cdone doneb 0 5f

* Stand-in channel, a CR-RC pulse on each injection edge
einj inject 0 vdd injb 1
cdiff inject pulse_a 1p
rdiff pulse_a 0 1meg
rint pulse_a shaped 1meg
cint shaped 0 1p

* Stand-in threshold, fires for codes up to 9
bthreshold threshold 0 v = (8 * (v(t3b) < 0.9) + 4 * (v(t2b) < 0.9)
+ + 2 * (v(t1b) < 0.9) + (v(t0b) < 0.9)) > 9.5 ? 5 : 0.1

* Discriminator back into the controller
adisc [%vd(shaped threshold)] [disc_d] discriminate
.model discriminate adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n

.control
set noaskquit
save v(t3b) v(t2b) v(t1b) v(t0b) v(doneb) v(injb) v(shaped) v(threshold)
tran 50n 52.8m 0 1u
rusage time

* Report each trial code and its outcome
let k = 1
while k le 4
  let t_inject = -1
  meas tran t_inject when v(injb)=0.9 fall=$&k
  if t_inject lt 0
    echo "error: injection $&k missing"
    quit 1
  end
  meas tran b3 find v(t3b) at=$&t_inject
  meas tran b2 find v(t2b) at=$&t_inject
  meas tran b1 find v(t1b) at=$&t_inject
  meas tran b0 find v(t0b) at=$&t_inject
  meas tran level find v(threshold) at=$&t_inject
  meas tran peak max v(shaped) from=$&t_inject to=$&t_inject+4u
  let trial = 8 * (b3 lt 0.9) + 4 * (b2 lt 0.9) + 2 * (b1 lt 0.9) + (b0 lt 0.9)
  let fired = peak gt level
  echo "injection $&k: code $&trial, fired $&fired"
  let k = k + 1
end

* Read the final code
let final = length(v(doneb)) - 1
let done = v(doneb)[final] lt 0.9
let code = 8 * (v(t3b)[final] lt 0.9) + 4 * (v(t2b)[final] lt 0.9) + 2 * (v(t1b)[final] lt 0.9) + (v(t0b)[final] lt 0.9)
echo "done = $&done"
echo "code = $&code"

* Count cycles from reset release at 100 ns
let t_done = -1
meas tran t_done when v(doneb)=0.9 fall=1 td=1u
if t_done lt 0
  echo "error: done never rose"
  quit 1
end
let cal_cycles = ceil((t_done - 100n) / 25n)
echo "cal_cycles = $&cal_cycles"

* Fail unless the search ended at code 9
if done eq 0
  echo "error: controller not done"
  quit 1
end
if code ne 9
  echo "error: expected code 9"
  quit 1
end
echo "cosim smoke test passed"
quit 0
.endc
.end
