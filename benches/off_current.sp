Supply current of the whole front end with en and every logic input low

.include $ROOT/tb/coil.spice
.include $ROOT/tb/mixer_quad.spice
.include $ROOT/tb/rf_loads.spice
.include $ROOT/tb/bond_pads.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/cells/rx_frontend.spice

* SUPPLY
* vdd comes up in 1 us, so the floating nodes start where a power-up leaves them.
vsup vdd 0 pwl(0 0 1u {vdd})

* FRONT END AND ITS LOADS
xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
xloads rf lg src drain mix vdd 0 rf_loads
xbond_ant ant 0 bond_pad
xbond_cal cal 0 bond_pad

* ANTENNA AND CALIBRATION PORTS
vant ant_src 0 0
rant ant_src ant 50
vcal cal_src 0 0
rcal cal_src cal 50

* LOGIC INPUTS
ven en_logic 0 0
vsel sel_cal_logic 0 0
vdet det_en_logic 0 0
vstb strobe_logic 0 0
vc0 code0_logic 0 0
vc1 code1_logic 0 0
vc2 code2_logic 0 0
vc3 code3_logic 0 0
vc4 code4_logic 0 0

.control
set num_threads=1

save vsup#branch xfe.ibias xfe.xlna.gate xfe.xdetectors.gbias @r.xloads.xls.r1[i]
tran 10n 600u 0 100n

* SETTLED WINDOW
* The detectors' 10 Mohm keeper holds gbias and the follower gates with en low, and their
* coupling caps charge through it for about 300 us after vdd comes up.
meas tran supply_avg avg vsup#branch from=550u to=600u
meas tran m1_avg avg @r.xloads.xls.r1[i] from=550u to=600u
meas tran ibias_v find v(xfe.ibias) at=600u
meas tran gate_v find v(xfe.xlna.gate) at=600u
meas tran gbias_v find v(xfe.xdetectors.gbias) at=600u
let off_current_ua = -supply_avg*1e6
let m1_off_ua = abs(m1_avg)*1e6
echo "off_current_ua = $&off_current_ua"
echo "m1_off_ua = $&m1_off_ua"
echo "ibias_off_v = $&ibias_v"
echo "gate_off_v = $&gate_v"
echo "detector_gbias_off_v = $&gbias_v"
.endc
.end
