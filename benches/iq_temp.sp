jiaseg iq_temp bench: trim at 27 C and 2.5 V, then the four-segment quiescent current over temperature

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc

rload rf_out 0 50
rsource rf_in 0 50

.control
setcs root = "$ROOT"
save i(vpa) v(vddd) v(temp_sense) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
+ v(logic0) v(logic1) v(logic2) v(logic3) v(logic4) v(logic5) v(logic6)
+ v(logic7) v(logic8) v(logic9) v(logic10) v(logic11) v(logic12) v(logic13)
source $root/benches/trim_hold.ngs

* HELD CODE OVER TEMPERATURE
* Operating points at the corner's supplies. 105 C closes the 15 C grid from -40 C. Each
* operating point opens a plot of its own, so the extremes are kept in variables.
echo "temp_c iq_vdd_pa_ma" > iq_temp.txt
set iq_least = 1e9
set iq_most = 0
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 105
  option temp=$temperature
  op
  let iq_ma = -1000 * i(vpa)
  echo "iq_temp: $temperature C, $&iq_ma mA"
  echo "$temperature $&iq_ma" >> iq_temp.txt
  if iq_ma lt $iq_least
    set iq_least = "$&iq_ma"
  end
  if iq_ma gt $iq_most
    set iq_most = "$&iq_ma"
  end
end
echo "iq_least_ma = $iq_least"
echo "iq_most_ma = $iq_most"
.endc
.end
