jiaseg stability bench: S-parameters from 0.1 to 10 GHz in every setting after the trim

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc

* PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control

* TRIM
tran 1n 6.4u 0 1n
let high = v(vddd)[length(v(vddd)) - 1] / 2
let last = length(v(trim_done)) - 1
let done = v(trim_done)[last] gt high
let fault = v(trim_fault)[last] gt high
let code = 0
foreach k 0 1 2 3 4 5 6 7
  let code = code + (v(code_out$k)[last] gt high) * 2^$k
end
echo "trim_code = $&code"
echo "trim_done_flag = $&done"
echo "trim_fault_flag = $&fault"

* MISSION MODE
foreach k 0 1 2 3 4 5 6 7
  let b = (floor(code / 2^$k) % 2) * 2 * high
  alter vcode$k dc = $&b
end
alter vtrim pwl = [ 0 0 1 0 ]
alter itest dc = 0
let level = 2 * high
set level = "$&level"

* SETTINGS
sp dec 40 0.1g 10g
wrdata sp_four.txt s_1_1 s_1_2 s_2_1 s_2_2
alter vsel1 dc = 0
alter vsel0 dc = $level
sp dec 40 0.1g 10g
wrdata sp_two.txt s_1_1 s_1_2 s_2_1 s_2_2
alter vsel0 dc = 0
sp dec 40 0.1g 10g
wrdata sp_one.txt s_1_1 s_1_2 s_2_1 s_2_2
alter vsel1 dc = $level
alter vtrim pwl = [ 0 $level 1 $level ]
alter itest dc = 0.6875m
sp dec 40 0.1g 10g
wrdata sp_trim.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
