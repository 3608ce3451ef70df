jiaseg iq_temp bench: trim at 27 C and 2.5 V, then the four-segment quiescent current over temperature

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd=1.2

rload rf_out 0 50
rsource rf_in 0 50

* A 1e12 ohm shunt at every node. Without it the operating point of the held code failed on a
* singular matrix in the power stage at -25 C (ff, earlier reference) and at 65 C (one ss mismatch
* sample), and the bench printed no figure.
.option rshunt=1e12

.control
setcs root = "$ROOT"
save i(vpa) v(vdd) v(vddd) v(temp_sense) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
+ v(logic0) v(logic1) v(logic2) v(logic3) v(logic4) v(logic5) v(logic6)
+ v(logic7) v(logic8) v(logic9) v(logic10) v(logic11) v(logic12) v(logic13)

* TRIM AT 27 C
* option temp is ignored inside a sourced script, so the changes of temperature around the trim
* stand here. The corner's temperature is read first, from the bench resistor.
op
let corner_temp = 27 + (v(temp_sense) - 1) / 1m
set corner_temp = "$&corner_temp"
option temp=27
source $root/benches/trim_hold.ngs
option temp=$corner_temp

* HELD CODE OVER TEMPERATURE
* Operating points at the corner's supplies. 105 C closes the 15 C grid from -40 C. Each
* operating point opens a plot of its own, so the extremes are kept in variables.
echo "temp_c iq_vdd_pa_ma" > iq_temp.txt
set iq_least = 1e9
set iq_most = 0
foreach temperature -40 -25 -10 5 20 35 50 65 80 95 105
  option temp=$temperature
  op
  let point_temp = 27 + (v(temp_sense) - 1) / 1m
  if abs(point_temp - $temperature) gt 0.5
    echo "iq_temp: the point asked at $temperature C ran at $&point_temp C, so this bench prints no figure"
    quit 1
  end
  let iq_ma = -1000 * i(vpa)
  echo "iq_temp: $&point_temp C, $&iq_ma mA"
  echo "$&point_temp $&iq_ma" >> iq_temp.txt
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
