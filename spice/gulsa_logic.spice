.subckt gulsa_logic clk rst_n bias_ok gain_in3 gain_in2 gain_in1 gain_in0 cmp
+ gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en cmp_clk ready
+ vdd vss

* input bridges
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(bias_ok vss) %vd(gain_in3 vss) %vd(gain_in2 vss)
+ %vd(gain_in1 vss) %vd(gain_in0 vss) %vd(cmp vss)]
+ [clk_logic rst_n_logic bias_ok_logic gain_in3_logic gain_in2_logic
+ gain_in1_logic gain_in0_logic cmp_logic] input_bridge

* A single threshold keeps the bridge from passing an unknown state, which
* Icarus would take as a second clock edge. 0.9 V stays within 90 mV of
* mid-rail over the whole supply range.
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* calibration logic
alogic [clk_logic rst_n_logic bias_ok_logic gain_in3_logic gain_in2_logic
+ gain_in1_logic gain_in0_logic cmp_logic]
+ [gain3_logic gain2_logic gain1_logic gain0_logic trim5_logic trim4_logic trim3_logic
+ trim2_logic trim1_logic trim0_logic half_logic cal_en_logic cmp_clk_logic ready_logic]
+ gulsa_cal_cosim

* the delay stands for the clock-to-output time of the flops
.model gulsa_cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gulsa_cal.vvp"]
+ delay=300p

* output bridges
aoutputs [gain3_logic gain2_logic gain1_logic gain0_logic trim5_logic trim4_logic
+ trim3_logic trim2_logic trim1_logic trim0_logic half_logic cal_en_logic cmp_clk_logic
+ ready_logic]
+ [%vd(gain3_unit vss) %vd(gain2_unit vss) %vd(gain1_unit vss) %vd(gain0_unit vss)
+ %vd(trim5_unit vss) %vd(trim4_unit vss) %vd(trim3_unit vss) %vd(trim2_unit vss)
+ %vd(trim1_unit vss) %vd(trim0_unit vss) %vd(half_unit vss) %vd(cal_en_unit vss)
+ %vd(cmp_clk_unit vss) %vd(ready_unit vss)] output_bridge

* The bridges swing from 0 to 1 V and each B-source scales its level by the
* supply, so a buffer's input high sits at its own vdd at every corner and its
* pmos devices are off.
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=100p t_fall=100p

* output buffers
bgain3 gain3_bridge vss v = v(vdd,vss)*v(gain3_unit,vss)
xgain3 gain3_bridge vss vss vdd vdd gain3 sky130_fd_sc_hd__buf_2
bgain2 gain2_bridge vss v = v(vdd,vss)*v(gain2_unit,vss)
xgain2 gain2_bridge vss vss vdd vdd gain2 sky130_fd_sc_hd__buf_2
bgain1 gain1_bridge vss v = v(vdd,vss)*v(gain1_unit,vss)
xgain1 gain1_bridge vss vss vdd vdd gain1 sky130_fd_sc_hd__buf_2
bgain0 gain0_bridge vss v = v(vdd,vss)*v(gain0_unit,vss)
xgain0 gain0_bridge vss vss vdd vdd gain0 sky130_fd_sc_hd__buf_2
btrim5 trim5_bridge vss v = v(vdd,vss)*v(trim5_unit,vss)
xtrim5 trim5_bridge vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
btrim4 trim4_bridge vss v = v(vdd,vss)*v(trim4_unit,vss)
xtrim4 trim4_bridge vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
btrim3 trim3_bridge vss v = v(vdd,vss)*v(trim3_unit,vss)
xtrim3 trim3_bridge vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
btrim2 trim2_bridge vss v = v(vdd,vss)*v(trim2_unit,vss)
xtrim2 trim2_bridge vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
btrim1 trim1_bridge vss v = v(vdd,vss)*v(trim1_unit,vss)
xtrim1 trim1_bridge vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
btrim0 trim0_bridge vss v = v(vdd,vss)*v(trim0_unit,vss)
xtrim0 trim0_bridge vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
bhalf half_bridge vss v = v(vdd,vss)*v(half_unit,vss)
xhalf half_bridge vss vss vdd vdd half sky130_fd_sc_hd__buf_2
bcal_en cal_en_bridge vss v = v(vdd,vss)*v(cal_en_unit,vss)
xcal_en cal_en_bridge vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2
bcmp_clk cmp_clk_bridge vss v = v(vdd,vss)*v(cmp_clk_unit,vss)
xcmp_clk cmp_clk_bridge vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
bready ready_bridge vss v = v(vdd,vss)*v(ready_unit,vss)
xready ready_bridge vss vss vdd vdd ready sky130_fd_sc_hd__buf_2

.ends gulsa_logic
