jiaseg stability bench: S-parameters from 0.1 to 10 GHz in every setting after the trim

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd=1.2

* PORTS
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
setcs root = "$ROOT"
save v(vdd) v(vddd) v(temp_sense) v(trim_done) v(trim_fault) i(vpa)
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

* QUIESCENT CURRENT WITH THE HELD CODE
op
let run_temp = 27 + (v(temp_sense) - 1) / 1m
source $root/benches/temp_return.ngs
let iq_held_error = 100 * abs(-i(vpa) / 11m - 1)
echo "iq_held_error_pct = $&iq_held_error"

* SETTINGS
* Four, two and one segment in mission mode, then trim mode with the sense path on, the search
* register holding the found code and the tester reference flowing.
* Each setting runs twice, with the coil's model and with the former series model (7.2 ohm in
* series, nothing across), and the post takes the lesser mu of the two at each frequency, so no
* margin comes from the choice of coil model.
sp dec 40 0.1g 10g
wrdata sp_four.txt s_1_1 s_1_2 s_2_1 s_2_2
source $root/benches/series_coil.ngs
wrdata sp_four_series.txt s_1_1 s_1_2 s_2_1 s_2_2

alter vheld10 pwl = [ 0 0 1 0 ]
alter vheld11 pwl = [ 0 0 1 0 ]
sp dec 40 0.1g 10g
wrdata sp_two.txt s_1_1 s_1_2 s_2_1 s_2_2
source $root/benches/series_coil.ngs
wrdata sp_two_series.txt s_1_1 s_1_2 s_2_1 s_2_2

alter vheld9 pwl = [ 0 0 1 0 ]
sp dec 40 0.1g 10g
wrdata sp_one.txt s_1_1 s_1_2 s_2_1 s_2_2
source $root/benches/series_coil.ngs
wrdata sp_one_series.txt s_1_1 s_1_2 s_2_1 s_2_2

foreach link 9 10 11 12
  alter vheld$link pwl = [ 0 $&corner_vddd 1 $&corner_vddd ]
end
alter itest pwl = [ 0 0.6875m 1 0.6875m ]
sp dec 40 0.1g 10g
wrdata sp_trim.txt s_1_1 s_1_2 s_2_1 s_2_2
source $root/benches/series_coil.ngs
wrdata sp_trim_series.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
