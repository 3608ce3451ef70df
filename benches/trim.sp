jiaseg trim bench: trim with the logic, then mission mode without signal

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd={vddd}

rload rf_out 0 50
rsource rf_in 0 50

.control
setcs root = "$ROOT"
save i(vpa) i(vdd) i(vddd) v(vddd) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
+ v(logic0) v(logic1) v(logic2) v(logic3) v(logic4) v(logic5) v(logic6)
+ v(logic7) v(logic8) v(logic9) v(logic10) v(logic11) v(logic12) v(logic13)

* TRIM, THEN THE FOUND CODE
* One transient, since the co-simulated logic cannot restart in a second one. The tester holds
* the found code from 6.5 us; the quiescent current is taken over the last 0.2 us of 7.6 us.
* Steps are held under 20 ns rather than 1 ns: the code, the held current and the mid-scale current
* read the same (hand runs at tt, sample 1) in two thirds of the time.
stop when time > 7.6u
tran 1n 8.6u 0 20n
source $root/benches/logic_check.ngs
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
meas tran iq_pa avg i(vpa) from=7.4u to=7.6u
meas tran iq_vdd avg i(vdd) from=7.4u to=7.6u
meas tran iq_vddd avg i(vddd) from=7.4u to=7.6u
let iq = -iq_pa
let iq_ma = 1000 * iq
let iq_error = 100 * abs(iq / 11m - 1)
let idd = -1000 * (iq_pa + iq_vdd + iq_vddd)
echo "iq_ma = $&iq_ma"
echo "iq_error_pct = $&iq_error"
echo "idd_ma = $&idd"

* MID-SCALE CODE
let level = 2 * high
foreach k 0 1 2 3 4 5 6 7
  alter rhold$k r = 1e12
  alter rforce$k r = 1k
end
alter vforce7 dc = $&level
delete all
resume
meas tran iq_mid avg i(vpa) from=8.4u to=8.6u
let iq_untrimmed_error = 100 * abs(-iq_mid / 11m - 1)
echo "iq_untrimmed_error_pct = $&iq_untrimmed_error"
.endc
.end
