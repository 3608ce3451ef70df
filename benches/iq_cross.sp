jiaseg iq_cross bench: trim at 27 C and 2.5 V, then the held code's quiescent current at -40 and 105 C

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd=1.2

rload rf_out 0 50
rsource rf_in 0 50

* The power stage's supply is set apart from vdd after the trim. Every corner that runs this
* bench names vdd_pa among its parameters (signoff/crossings/jiaseg_crossings.toml).
.csparam corner_vdd_pa={vdd_pa}

* The same shunt as the iq_temp bench, whose held operating points failed on a singular matrix
* without it.
.option rshunt=1e12

.control
setcs root = "$ROOT"
save i(vpa) v(vdd) v(vdd_pa) v(vddd) v(temp_sense) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
+ v(logic0) v(logic1) v(logic2) v(logic3) v(logic4) v(logic5) v(logic6)
+ v(logic7) v(logic8) v(logic9) v(logic10) v(logic11) v(logic12) v(logic13)

* TRIM AT 27 C
* option temp is ignored inside a sourced script, so the changes of temperature stand here.
op
let corner_temp = 27 + (v(temp_sense) - 1) / 1m
set corner_temp = "$&corner_temp"
option temp=27
source $root/benches/trim_hold.ngs
alter vpa dc = $&corner_vdd_pa

* HELD CODE AT BOTH ENDS OF THE RANGE
* Temperature and supplies are printed as the circuit reads them, the temperature from the bench
* resistor. An operating point away from its temperature stops the bench.
foreach temperature -40 105
  option temp=$temperature
  op
  let held_temp = 27 + (v(temp_sense) - 1) / 1m
  let held_vdd = v(vdd)
  let held_vdd_pa = v(vdd_pa)
  let held_iq = -1000 * i(vpa)
  let held_error = 100 * abs(held_iq / 11 - 1)
  if abs(held_temp - $temperature) gt 0.5
    echo "temperature: the operating point ran at $&held_temp C, not $temperature C, so this bench prints no figure"
    quit 1
  end
  set end = hot
  if $temperature lt 0
    set end = cold
  end
  echo "held_temp_c_$end = $&held_temp"
  echo "held_vdd_v_$end = $&held_vdd"
  echo "held_vdd_pa_v_$end = $&held_vdd_pa"
  echo "held_iq_ma_$end = $&held_iq"
  echo "iq_held_error_pct_$end = $&held_error"
end

* SUPPLY SPLIT SWEEP
* Only at a corner that sets vdd_pa apart from vdd. vdd stays at the corner's value and vdd_pa
* steps away from it in the corner's direction, 50 mV at a time to 0.8 V, twice the range's 0.4 V,
* so that the split where the error crosses 10% can be read off. The lines carry no '=', so
* signoff takes them for no figure; iq_split.txt keeps them too.
let split_sign = (corner_vdd_pa gt corner_vdd) - (corner_vdd_pa lt corner_vdd)
set split_sign = "$&split_sign"
if abs(corner_vdd_pa - corner_vdd) gt 0.01
  echo "temp_c vdd_v vdd_pa_v iq_ma error_pct" > iq_split.txt
  foreach temperature -40 105
    option temp=$temperature
    foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let split_pa = corner_vdd + $split_sign * 0.05 * $step
      alter vpa dc = $&split_pa
      op
      let split_temp = 27 + (v(temp_sense) - 1) / 1m
      let split_vdd = v(vdd)
      let split_vdd_pa = v(vdd_pa)
      let split_iq = -1000 * i(vpa)
      let split_error = 100 * (split_iq / 11 - 1)
      echo "iq_split: $&split_temp C, vdd $&split_vdd V, vdd_pa $&split_vdd_pa V, $&split_iq mA, $&split_error %"
      echo "$&split_temp $&split_vdd $&split_vdd_pa $&split_iq $&split_error" >> iq_split.txt
    end
  end
end
.endc
.end
