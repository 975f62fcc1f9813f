* static digital inputs of gulsa_analog, each through a kit buffer and following its supply

.subckt static_drive gain3 gain2 gain1 gain0 trim5 trim4 trim3 trim2 trim1 trim0 half cal_en
+ cmp_clk vdd vss code=15 trim=32 half=0 cal=0
bgain3 gain3_in vss v = v(vdd,vss)*(floor(code/8))
xgain3 gain3_in vss vss vdd vdd gain3 sky130_fd_sc_hd__buf_2
bgain2 gain2_in vss v = v(vdd,vss)*(floor(code/4)-2*floor(code/8))
xgain2 gain2_in vss vss vdd vdd gain2 sky130_fd_sc_hd__buf_2
bgain1 gain1_in vss v = v(vdd,vss)*(floor(code/2)-2*floor(code/4))
xgain1 gain1_in vss vss vdd vdd gain1 sky130_fd_sc_hd__buf_2
bgain0 gain0_in vss v = v(vdd,vss)*(code-2*floor(code/2))
xgain0 gain0_in vss vss vdd vdd gain0 sky130_fd_sc_hd__buf_2
btrim5 trim5_in vss v = v(vdd,vss)*(floor(trim/32)-2*floor(trim/64))
xtrim5 trim5_in vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
btrim4 trim4_in vss v = v(vdd,vss)*(floor(trim/16)-2*floor(trim/32))
xtrim4 trim4_in vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
btrim3 trim3_in vss v = v(vdd,vss)*(floor(trim/8)-2*floor(trim/16))
xtrim3 trim3_in vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
btrim2 trim2_in vss v = v(vdd,vss)*(floor(trim/4)-2*floor(trim/8))
xtrim2 trim2_in vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
btrim1 trim1_in vss v = v(vdd,vss)*(floor(trim/2)-2*floor(trim/4))
xtrim1 trim1_in vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
btrim0 trim0_in vss v = v(vdd,vss)*(floor(trim/1)-2*floor(trim/2))
xtrim0 trim0_in vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
bhalf half_in vss v = v(vdd,vss)*(half)
xhalf half_in vss vss vdd vdd half sky130_fd_sc_hd__buf_2
bcal_en cal_en_in vss v = v(vdd,vss)*(cal)
xcal_en cal_en_in vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2
bcmp_clk cmp_clk_in vss v = v(vdd,vss)*(0)
xcmp_clk cmp_clk_in vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
.ends static_drive

* The bench timeline, written here once: timed_drive follows it, and the benches take from it,
* through .csparam, the windows that they measure in and the end of their run. The supply's 1 us
* ramp reaches 90 % at 1.4 us and rst_n is released t_hold later. The gain code changes every
* t_step from t_code1 on; a code held from t_code4 ends with the run at t_stop. The window of each
* code is the t_window that ends t_guard before the code does: window n is that of the nth code.
* The decks put these in their commands with $&, which writes six digits, so that a window that
* comes out as 9.300000000000001 us is read as the 9.3 us it stands for.
.param t_hold = 5u
.param t_release = {1.4u + t_hold}
.param t_code1 = 9.8u
.param t_step = 3.2u
.param t_code2 = {t_code1 + t_step}
.param t_code3 = {t_code1 + 2*t_step}
.param t_code4 = {t_code1 + 3*t_step}
.param t_stop = {t_code1 + 4*t_step}
.param t_window = 0.4u
.param t_guard = 0.1u
.param t_win1_from = {t_code1 - t_guard - t_window} t_win1_to = {t_code1 - t_guard}
.param t_win2_from = {t_code2 - t_guard - t_window} t_win2_to = {t_code2 - t_guard}
.param t_win3_from = {t_code3 - t_guard - t_window} t_win3_to = {t_code3 - t_guard}
.param t_win4_from = {t_code4 - t_guard - t_window} t_win4_to = {t_code4 - t_guard}
.param t_win5_from = {t_stop - t_guard - t_window} t_win5_to = {t_stop - t_guard}
* with rst_n low, from 3.5 us after the ramp to t_guard before the release
.param t_reset_from = {t_release - 1.4u} t_reset_to = {t_release - t_guard}
* before the search, which starts about 18 clocks (0.9 us) after the release: input shorted, trim
* at 100000, half cell off
.param t_pre_from = {t_release + 0.7u} t_pre_to = {t_release + 0.9u}
.csparam t_window = {t_window}
.csparam t_code1 = {t_code1}
.csparam t_stop = {t_stop}
.csparam t_win1_from = {t_win1_from}
.csparam t_win1_to = {t_win1_to}
.csparam t_win2_from = {t_win2_from}
.csparam t_win2_to = {t_win2_to}
.csparam t_win3_from = {t_win3_from}
.csparam t_win3_to = {t_win3_to}
.csparam t_win4_from = {t_win4_from}
.csparam t_win4_to = {t_win4_to}
.csparam t_win5_from = {t_win5_from}
.csparam t_win5_to = {t_win5_to}
.csparam t_reset_from = {t_reset_from}
.csparam t_reset_to = {t_reset_to}
.csparam t_pre_from = {t_pre_from}
.csparam t_pre_to = {t_pre_to}

* clock, reset and a schedule of five gain codes on the timeline above, each through a kit buffer;
* the clock runs at 20 MHz from the start, rst_n rises in 0.1 ns and a code changes in 1 ns
.subckt timed_drive clk rst_n gain_in3 gain_in2 gain_in1 gain_in0 vdd vss
+ c0=15 c1=0 c2=1 c3=3 c4=7 level=1.8
vclk clk_in vss pulse(0 {level} 10n 100p 100p 24.9n 50n)
xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rst_in vss pwl(0 0 {t_release} 0 {t_release + 0.1n} {level})
xrst rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
vgain3 gain3_in vss pwl(0 {level*(floor(c0/8)-2*floor(c0/16))}
+ {t_code1} {level*(floor(c0/8)-2*floor(c0/16))} {t_code1 + 1n} {level*(floor(c1/8)-2*floor(c1/16))}
+ {t_code2} {level*(floor(c1/8)-2*floor(c1/16))} {t_code2 + 1n} {level*(floor(c2/8)-2*floor(c2/16))}
+ {t_code3} {level*(floor(c2/8)-2*floor(c2/16))} {t_code3 + 1n} {level*(floor(c3/8)-2*floor(c3/16))}
+ {t_code4} {level*(floor(c3/8)-2*floor(c3/16))} {t_code4 + 1n} {level*(floor(c4/8)-2*floor(c4/16))})
xgain3 gain3_in vss vss vdd vdd gain_in3 sky130_fd_sc_hd__buf_2
vgain2 gain2_in vss pwl(0 {level*(floor(c0/4)-2*floor(c0/8))}
+ {t_code1} {level*(floor(c0/4)-2*floor(c0/8))} {t_code1 + 1n} {level*(floor(c1/4)-2*floor(c1/8))}
+ {t_code2} {level*(floor(c1/4)-2*floor(c1/8))} {t_code2 + 1n} {level*(floor(c2/4)-2*floor(c2/8))}
+ {t_code3} {level*(floor(c2/4)-2*floor(c2/8))} {t_code3 + 1n} {level*(floor(c3/4)-2*floor(c3/8))}
+ {t_code4} {level*(floor(c3/4)-2*floor(c3/8))} {t_code4 + 1n} {level*(floor(c4/4)-2*floor(c4/8))})
xgain2 gain2_in vss vss vdd vdd gain_in2 sky130_fd_sc_hd__buf_2
vgain1 gain1_in vss pwl(0 {level*(floor(c0/2)-2*floor(c0/4))}
+ {t_code1} {level*(floor(c0/2)-2*floor(c0/4))} {t_code1 + 1n} {level*(floor(c1/2)-2*floor(c1/4))}
+ {t_code2} {level*(floor(c1/2)-2*floor(c1/4))} {t_code2 + 1n} {level*(floor(c2/2)-2*floor(c2/4))}
+ {t_code3} {level*(floor(c2/2)-2*floor(c2/4))} {t_code3 + 1n} {level*(floor(c3/2)-2*floor(c3/4))}
+ {t_code4} {level*(floor(c3/2)-2*floor(c3/4))} {t_code4 + 1n} {level*(floor(c4/2)-2*floor(c4/4))})
xgain1 gain1_in vss vss vdd vdd gain_in1 sky130_fd_sc_hd__buf_2
vgain0 gain0_in vss pwl(0 {level*(floor(c0/1)-2*floor(c0/2))}
+ {t_code1} {level*(floor(c0/1)-2*floor(c0/2))} {t_code1 + 1n} {level*(floor(c1/1)-2*floor(c1/2))}
+ {t_code2} {level*(floor(c1/1)-2*floor(c1/2))} {t_code2 + 1n} {level*(floor(c2/1)-2*floor(c2/2))}
+ {t_code3} {level*(floor(c2/1)-2*floor(c2/2))} {t_code3 + 1n} {level*(floor(c3/1)-2*floor(c3/2))}
+ {t_code4} {level*(floor(c3/1)-2*floor(c3/2))} {t_code4 + 1n} {level*(floor(c4/1)-2*floor(c4/2))})
xgain0 gain0_in vss vss vdd vdd gain_in0 sky130_fd_sc_hd__buf_2
.ends timed_drive
