jiaseg stability bench: S-parameters from 0.1 to 10 GHz in every setting after the trim

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc

* PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* HELD LOGIC LEVELS
vheld0 held0 0 dc 0
rheld0 held0 dac0 1e12
vheld1 held1 0 dc 0
rheld1 held1 dac1 1e12
vheld2 held2 0 dc 0
rheld2 held2 dac2 1e12
vheld3 held3 0 dc 0
rheld3 held3 dac3 1e12
vheld4 held4 0 dc 0
rheld4 held4 dac4 1e12
vheld5 held5 0 dc 0
rheld5 held5 dac5 1e12
vheld6 held6 0 dc 0
rheld6 held6 dac6 1e12
vheld7 held7 0 dc 0
rheld7 held7 dac7 1e12
vheld8 held8 0 dc 0
rheld8 held8 seg0 1e12
vheld9 held9 0 dc 0
rheld9 held9 seg1 1e12
vheld10 held10 0 dc 0
rheld10 held10 seg2 1e12
vheld11 held11 0 dc 0
rheld11 held11 seg3 1e12
vheld12 held12 0 dc 0
rheld12 held12 sense_en 1e12
vheld13 held13 0 dc 0
rheld13 held13 cmp_clk 1e12

.control
save v(vddd) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)

* TRIM
stop when time > 6.6u
tran 1n 7u 0 1n
let high = v(vddd)[0] / 2
meas tran done find v(trim_done) at=6.6u
meas tran fault find v(trim_fault) at=6.6u
let code = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran bit find v(code_out$k) at=6.6u
  let code = code + (bit gt high) * 2^$k
end
let done = done gt high
let fault = fault gt high
echo "trim_code = $&code"
echo "trim_done_flag = $&done"
echo "trim_fault_flag = $&fault"
delete all

* LOGIC LEVELS HELD
* In an S-parameter run the logic's outputs are static, so its levels for each setting are held
* by bench sources: the trimmed code on the DAC, the segment enables of seg_sel, and in trim
* mode the search register, which holds the found code, with the sense path enabled.
let level = 2 * high
set level = "$&level"
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  alter rlink$k r = 1e12
  alter rheld$k r = 1
end
foreach k 0 1 2 3 4 5 6 7
  let b = (floor(code / 2^$k) % 2) * $level
  alter vheld$k dc = $&b
end
foreach k 8 9 10 11
  alter vheld$k dc = $level
end
alter itest pwl = [ 0 0 1 0 ]
sp dec 40 0.1g 10g
wrdata sp_four.txt s_1_1 s_1_2 s_2_1 s_2_2
alter vheld10 dc = 0
alter vheld11 dc = 0
sp dec 40 0.1g 10g
wrdata sp_two.txt s_1_1 s_1_2 s_2_1 s_2_2
alter vheld9 dc = 0
sp dec 40 0.1g 10g
wrdata sp_one.txt s_1_1 s_1_2 s_2_1 s_2_2
foreach k 9 10 11 12
  alter vheld$k dc = $level
end
alter itest pwl = [ 0 0.6875m 1 0.6875m ]
sp dec 40 0.1g 10g
wrdata sp_trim.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
