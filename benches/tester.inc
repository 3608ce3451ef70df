* SUPPLIES
vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* TESTER
* iref_trim carries the four-segment quiescent target of 11 mA over the sense ratio of 16. The
* tester asserts trim mode for the search, then drops it with the reference and holds the code
* it read on code_in. Its levels and the bridges' are trim_vddd, which each deck sets: 1.2 V where
* the trim runs at 27 C and 2.5 V, the corner's vddd where it runs at the corner.
.param iq_target=11m
.param itarget={iq_target / 16}
.param trim_end=6.5u
itest iref_trim 0 pwl(0 {itarget} {trim_end} {itarget} {trim_end + 100n} 0)
vclk clk_src 0 pulse(0 {trim_vddd} 250n 200p 200p 249.8n 500n)
rclk clk_src clk 50
cclk clk 0 20f
vrst rst_n 0 pwl(0 0 200n 0 200.2n {trim_vddd})
vtrim trim_en 0 pwl(0 0 300n 0 300.2n {trim_vddd} {trim_end} {trim_vddd} {trim_end + 0.2n} 0)
vsel1 seg_sel1 0 dc {trim_vddd}
vsel0 seg_sel0 0 dc 0

* PRIMING
* d_cosim can drop the first 1 of each logic output (rtl/jiaseg_trim_cosim.sv). Until reset
* release the shell drives every output with prime_level: high 40 to 80 ns, low, high 120 to
* 160 ns, low. benches/logic_check.ngs reads each output's node at 155 ns and 195 ns.
vprime prime 0 pwl(0 {trim_vddd} 200n {trim_vddd} 200.2n 0)
vprime_level prime_level 0 pwl(0 0 40n 0 40.2n {trim_vddd} 80n {trim_vddd} 80.2n 0
+ 120n 0 120.2n {trim_vddd} 160n {trim_vddd} 160.2n 0)

* CODE HELD BY THE TESTER
* rhold links code_out to code_in; rforce and vforce can take over for a set code.
rhold7 code_out7 code_in7 1k
rhold6 code_out6 code_in6 1k
rhold5 code_out5 code_in5 1k
rhold4 code_out4 code_in4 1k
rhold3 code_out3 code_in3 1k
rhold2 code_out2 code_in2 1k
rhold1 code_out1 code_in1 1k
rhold0 code_out0 code_in0 1k
rforce7 force7 code_in7 1e12
rforce6 force6 code_in6 1e12
rforce5 force5 code_in5 1e12
rforce4 force4 code_in4 1e12
rforce3 force3 code_in3 1e12
rforce2 force2 code_in2 1e12
rforce1 force1 code_in1 1e12
rforce0 force0 code_in0 1e12
vforce7 force7 0 dc 0
vforce6 force6 0 dc 0
vforce5 force5 0 dc 0
vforce4 force4 0 dc 0
vforce3 force3 0 dc 0
vforce2 force2 0 dc 0
vforce1 force1 0 dc 0
vforce0 force0 0 dc 0

* TRIM LOGIC
abridge_in [prime prime_level clk rst_n trim_en seg_sel1 seg_sel0
+ code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 cmp_out]
+ [prime_d prime_level_d clk_d rst_n_d trim_en_d seg_sel1_d seg_sel0_d
+ code_in7_d code_in6_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_out_d] adc
.model adc adc_bridge(in_low={trim_vddd/2} in_high={trim_vddd/2} rise_delay=1p fall_delay=1p)
atrim [prime_d prime_level_d clk_d rst_n_d trim_en_d seg_sel1_d seg_sel0_d
+ code_in7_d code_in6_d code_in5_d code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_out_d]
+ [dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d seg3_d seg2_d seg1_d seg0_d sense_en_d cmp_clk_d
+ code_out7_d code_out6_d code_out5_d code_out4_d code_out3_d code_out2_d code_out1_d code_out0_d
+ trim_done_d trim_fault_d] trim
.model trim d_cosim simulation="$ROOT/build/cosim/jiaseg_trim_cosim.so" delay=20p
abridge_out [dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d seg3_d seg2_d seg1_d seg0_d sense_en_d cmp_clk_d
+ code_out7_d code_out6_d code_out5_d code_out4_d code_out3_d code_out2_d code_out1_d code_out0_d
+ trim_done_d trim_fault_d]
+ [logic7 logic6 logic5 logic4 logic3 logic2 logic1 logic0 logic11 logic10 logic9 logic8 logic12 logic13
+ code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0
+ trim_done trim_fault] dac
.model dac dac_bridge(out_low=0 out_high={trim_vddd} out_undef={trim_vddd/2} t_rise=100p t_fall=100p)

* LOGIC TO MACRO
* Bench wiring from the bridges to the macro pins; the stability bench swaps it for held levels
* because the co-simulated logic drives nothing in an operating-point solution.
rlink0 logic0 dac0 1
rlink1 logic1 dac1 1
rlink2 logic2 dac2 1
rlink3 logic3 dac3 1
rlink4 logic4 dac4 1
rlink5 logic5 dac5 1
rlink6 logic6 dac6 1
rlink7 logic7 dac7 1
rlink8 logic8 seg0 1
rlink9 logic9 seg1 1
rlink10 logic10 seg2 1
rlink11 logic11 seg3 1
rlink12 logic12 sense_en 1
rlink13 logic13 cmp_clk 1

* MACRO
xdut rf_in rf_out vdd_pa vdd vddd 0 iref_trim
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 seg0 seg1 seg2 seg3 sense_en cmp_clk cmp_out jiaseg

* HELD LOGIC LEVELS
* After the trim, rlink cuts the logic off and these sources hold its outputs, so that the later
* analyses of a deck run at the corner's temperature and supplies without it. They are set as
* ramps, because a step in a held level during a transient stopped ngspice with a time step too
* small.
vheld0 held0 0 pwl(0 0 1 0)
rheld0 held0 dac0 1e12
vheld1 held1 0 pwl(0 0 1 0)
rheld1 held1 dac1 1e12
vheld2 held2 0 pwl(0 0 1 0)
rheld2 held2 dac2 1e12
vheld3 held3 0 pwl(0 0 1 0)
rheld3 held3 dac3 1e12
vheld4 held4 0 pwl(0 0 1 0)
rheld4 held4 dac4 1e12
vheld5 held5 0 pwl(0 0 1 0)
rheld5 held5 dac5 1e12
vheld6 held6 0 pwl(0 0 1 0)
rheld6 held6 dac6 1e12
vheld7 held7 0 pwl(0 0 1 0)
rheld7 held7 dac7 1e12
vheld8 held8 0 pwl(0 0 1 0)
rheld8 held8 seg0 1e12
vheld9 held9 0 pwl(0 0 1 0)
rheld9 held9 seg1 1e12
vheld10 held10 0 pwl(0 0 1 0)
rheld10 held10 seg2 1e12
vheld11 held11 0 pwl(0 0 1 0)
rheld11 held11 seg3 1e12
vheld12 held12 0 pwl(0 0 1 0)
rheld12 held12 sense_en 1e12
vheld13 held13 0 pwl(0 0 1 0)
rheld13 held13 cmp_clk 1e12

* CORNER READ-OUT
* The corner's supplies as constants for the control section, and its temperature from a bench
* resistor of 1000 ppm/K, so that a deck can trim at 27 C and 2.5 V and then return to the corner.
.csparam corner_vdd={vdd}
.csparam corner_vddd={vddd}
.csparam trim_level={trim_vddd}
itemp 0 temp_sense 1m
rtemp temp_sense 0 1k tc1=1m
