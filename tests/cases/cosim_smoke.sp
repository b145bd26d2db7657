Purtick co-simulated logic smoke test (integ and mash111 through d_cosim)

* Run from the project root after `make cosim`.

.options num_threads=1
.param vdd=1.8
* inputs change 0.6 ns after the k-th rising div_clk edge, as the detector's late does
.func edge(k) {10n + (k - 1)*20n + 0.6n}

* supplies for static bits
vhi hi 0 {vdd}
vlo lo 0 0

* 50 MHz div_clk through a real source impedance
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_src div_clk 1k
cclk div_clk 0 20f

* rst_n: one low pulse, so the logic sees a falling edge
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})

* integer N = 18 to update 50, then fractional N = 16.38
vfrac_en frac_en 0 pwl(0 0 {edge(50)} 0 {edge(50) + 100p} {vdd})
vn1 n_int1 0 pwl(0 {vdd} {edge(50)} {vdd} {edge(50) + 100p} 0)

* loop opened for updates 101 to 105 and 321 to 330
vclosed closed 0 pwl(0 {vdd} {edge(100)} {vdd} {edge(100) + 100p} 0 {edge(105)} 0 {edge(105) + 100p} {vdd}
+ {edge(320)} {vdd} {edge(320) + 100p} 0 {edge(330)} 0 {edge(330) + 100p} {vdd})

* track set from update 326, while the loop is open
vtrack track 0 pwl(0 0 {edge(325)} 0 {edge(325) + 100p} {vdd})

* late low at updates 116, 186 and 188
vlate late 0 pwl(0 {vdd}
+ {edge(115)} {vdd} {edge(115) + 100p} 0 {edge(116)} 0 {edge(116) + 100p} {vdd}
+ {edge(185)} {vdd} {edge(185) + 100p} 0 {edge(186)} 0 {edge(186) + 100p} {vdd}
+ {edge(187)} {vdd} {edge(187) + 100p} 0 {edge(188)} 0 {edge(188) + 100p} {vdd})

* input vector: div_clk late rst_n closed freeze frac_en track n_int[4:0] frac[19:0] preset[9:0] ki[7:0]
* frac = 398459 (0.38), preset = 300, ki = 37
abridge_in [div_clk late rst_n closed lo frac_en track
+ hi lo lo n_int1 lo
+ lo hi hi lo lo lo lo hi lo hi lo lo lo hi hi hi hi lo hi hi
+ lo hi lo lo hi lo hi hi lo lo
+ lo lo hi lo lo hi lo hi]
+ [d_div_clk d_late d_rst_n d_closed d_freeze d_frac_en d_track
+ d_n4 d_n3 d_n2 d_n1 d_n0
+ d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10
+ d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+ d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* logic
acosim [d_div_clk d_late d_rst_n d_closed d_freeze d_frac_en d_track
+ d_n4 d_n3 d_n2 d_n1 d_n0
+ d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10
+ d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_p9 d_p8 d_p7 d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0
+ d_k7 d_k6 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_r4 d_r3 d_r2 d_r1 d_r0 d_gear] logic
.model logic d_cosim simulation="build/cosim/purtick_cosim.so" delay=200p

* outputs back to analog
abridge_out [d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_r4 d_r3 d_r2 d_r1 d_r0 d_gear]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ ratio4 ratio3 ratio2 ratio1 ratio0 gear_high] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
tran 20n 8.6u 0 0.5n
rusage totaltime

let ratio = (16*v(ratio4) + 8*v(ratio3) + 4*v(ratio2) + 2*v(ratio1) + v(ratio0))/v(hi)
let code = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/v(hi)
let gear = v(gear_high)/v(hi)

* outputs before the first update
meas tran reset_code find code at=8n
meas tran reset_ratio find ratio at=8n
meas tran reset_gear find gear at=8n
echo reset_code = $&reset_code
echo reset_ratio = $&reset_ratio
echo reset_gear = $&reset_gear

* sample once an update, 10 ns after each div_clk edge (sample k follows update k)
linearize ratio code gear

* integer mode, updates 1 to 50
let integer_ratios = ratio[1,50]
let integer_ratio_min = vecmin(integer_ratios)
let integer_ratio_max = vecmax(integer_ratios)
echo integer_ratio_min = $&integer_ratio_min
echo integer_ratio_max = $&integer_ratio_max

* fractional mode, updates 51 to 319
let fractional_ratios = ratio[51,319]
let fractional_updates = length(fractional_ratios)
let fractional_ratio_mean = mean(fractional_ratios)
let fractional_ratio_min = vecmin(fractional_ratios)
let fractional_ratio_max = vecmax(fractional_ratios)
echo fractional_updates = $&fractional_updates
echo fractional_ratio_mean = $&fractional_ratio_mean
echo fractional_ratio_min = $&fractional_ratio_min
echo fractional_ratio_max = $&fractional_ratio_max
echo fractional_ratios = $&fractional_ratios

* closed from update 1 with late = 1, acquisition gain
let first_update_code = code[1]
let acquisition_code_start = code[2]
let acquisition_code_end = code[100]
let acquisition_gear_min = vecmin(gear[1,100])
let open_code = code[105]
echo first_update_code = $&first_update_code
echo acquisition_code_start = $&acquisition_code_start
echo acquisition_code_end = $&acquisition_code_end
echo acquisition_gear_min = $&acquisition_gear_min
echo open_code = $&open_code

* closed again at update 106, early reversal ignored, reversal sampled at 186 drops the gear at 187
let reclosed_gear_170 = gear[170]
let reclosed_gear_185 = gear[185]
let reclosed_gear_186 = gear[186]
let reclosed_gear_187 = gear[187]
let tracking_gear_max = vecmax(gear[187,319])
let tracking_code_start = code[189]
let tracking_code_end = code[319]
echo reclosed_gear_170 = $&reclosed_gear_170
echo reclosed_gear_185 = $&reclosed_gear_185
echo reclosed_gear_186 = $&reclosed_gear_186
echo reclosed_gear_187 = $&reclosed_gear_187
echo tracking_gear_max = $&tracking_gear_max
echo tracking_code_start = $&tracking_code_start
echo tracking_code_end = $&tracking_code_end

* opened at 321, track from 326, closed at 331 straight into tracking gear
let open_gear_325 = gear[325]
let open_track_gear_330 = gear[330]
let track_gear_max = vecmax(gear[331,420])
let track_code_start = code[333]
let track_code_end = code[420]
echo open_gear_325 = $&open_gear_325
echo open_track_gear_330 = $&open_track_gear_330
echo track_gear_max = $&track_gear_max
echo track_code_start = $&track_code_start
echo track_code_end = $&track_code_end
echo codes = $&code
.endc

.end
