Calibration of the whole front end with its state machine in the loop

* The script puts the models, the cells and these parameters ahead of the circuit:
* supply, run_temp, cal_amp, ant_amp, int_amp, int_offset, tone_delay, t_enable, stop,
* settle_after_done, max_step, clock_to_q.
.param freq=2.44g

* FRONT END AND ITS LOADS
Xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
Xloads rf lg src drain mix vdd 0 rf_loads
Xbond_ant ant 0 bond_pad
Xbond_cal cal 0 bond_pad
Vdd vdd 0 {supply}

* BENCH CLOCK AND ENABLE
* 50 ohm sources with 100 ps edges. The clock crosses half-supply at 10.05 ns plus multiples of
* 20 ns; en crosses it at t_enable + 50 ps.
Vclk clk_source 0 PULSE(0 {supply} 10n 100p 100p 9.9n 20n)
Rclk clk_source clk 50
Ven en_source 0 PULSE(0 {supply} {t_enable} 100p 100p 1 2)
Ren en_source en_logic 50

* CALIBRATION TONE
* The tester removes the tone once done rises. A tone moved against the clock starts at a zero
* crossing, because a sine that starts off zero steps the DC of detector A's coupling capacitor.
Bcal cal_source 0 V = {cal_amp}*sin(2*pi*freq*(time - tone_delay))*(time >= tone_delay ? 1 : 0)*(v(done_logic) < {supply/2} ? 1 : 0)
Rcal cal_source cal 50

* ANTENNA TEST TONE AND INTERFERER
* The interferer sits int_offset above the tone and starts with it at a zero crossing; int_amp is 0
* in a clean run.
Bant ant_source 0 V = {ant_amp}*sin(2*pi*freq*time) + {int_amp}*sin(2*pi*(freq + int_offset)*time)
Rant ant_source ant 50

* STATE MACHINE, CO-SIMULATED
* The input bridge passes the clock, en and decision on at their half-supply crossings with 1 ps of
* delay, and the logic changes its outputs clock_to_q after the clock edge, the CLK to Q delay of
* the kit flop that holds them (scripts/frontend.py, clock_to_output).
Abridge_in [decision en_logic clk] [d_decision d_en d_clk] to_digital
.model to_digital adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=1p fall_delay=1p
Asar [d_decision d_en d_clk] [d_done d_strobe d_det_en d_sel_cal d_c4 d_c3 d_c2 d_c1 d_c0] sar
.model sar d_cosim simulation="$ROOT/build/cosim/calibration_sar_cosim.so" delay={clock_to_q}
Abridge_out [d_done d_strobe d_det_en d_sel_cal d_c4 d_c3 d_c2 d_c1 d_c0]
+ [done_logic strobe_logic det_en_logic sel_cal_logic code4_logic code3_logic code2_logic code1_logic code0_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={supply} t_rise=100p t_fall=100p

* STATE AT THE START
* Empty unless the run follows a slow supply ramp (calibrate.py, supply_ramp).
.include initial_state.ic

.control
set num_threads=1

* The configuration's reltol of 1e-4 holds the step near 7 ps on the carrier and took over 20 minutes
* a run on a loaded core. 1e-3 is used in this transient alone, and the code it picks is checked
* against the .ac balance (cal_balance_db).
option reltol=1e-3
option temp=$&run_temp
let half = supply/2

* CALIBRATION TRANSIENT
save mix en_logic done_logic strobe_logic decision xfe.det_a xfe.det_b xfe.nbias xfe.xlna.gate
+ code0_logic code1_logic code2_logic code3_logic code4_logic
tran $&max_step $&stop 0 $&max_step
rusage tranpoints accept rejected traniter trantime

* LOOP FIGURES
meas tran t_enable when v(en_logic)=$&half rise=1
meas tran t_done when v(done_logic)=$&half rise=1
meas tran gate_first find v(xfe.xlna.gate) when v(strobe_logic)=$&half rise=1
meas tran gate_final find v(xfe.xlna.gate) when v(done_logic)=$&half rise=1
let code_final = 16*(v(code4_logic) gt half) + 8*(v(code3_logic) gt half) + 4*(v(code2_logic) gt half)
+ + 2*(v(code1_logic) gt half) + (v(code0_logic) gt half)
let code_time = stop - 1n
meas tran code find code_final at=$&code_time
let window_start = t_done + settle_after_done
print window_start

* LOOP NODES
wrdata mix_tran.txt v(mix)
wrdata loop_nodes.txt v(strobe_logic) v(decision) v(xfe.det_a) v(xfe.det_b) v(xfe.nbias) v(xfe.xlna.gate)

* MISMATCH DRAWS
print @m.xfe.xlna.xm1.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfola.msky130_fd_pr__nfet_01v8[delvto]
print @m.xfe.xdetectors.xfolb.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
