jiaseg model bench: transistor four-segment P1dB, trim at 27 C then the held code at the corner

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd=1.2
.include $ROOT/benches/drive.inc

rsource drive rf_in 50
rload rf_out 0 50

.control
setcs root = "$ROOT"
save v(rf_out) v(drive) i(vpa) i(vdd) i(vddd) v(vdd) v(vdd_pa) v(vddd) v(temp_sense)
+ v(trim_done) v(trim_fault)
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
* The block runs start from this file as soon as the trim has ended, beside the sweep.
echo "trim_temp_c = $&trim_temp" > held_code.txt
echo "trim_code = $&code" >> held_code.txt
echo "trim_done_flag = $&done" >> held_code.txt
echo "trim_fault_flag = $&fault" >> held_code.txt
option temp=$corner_temp

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

set jump_cycles = 150
set fall_cycles = 120
source $root/benches/compression.ngs
meas tran run_sense avg v(temp_sense) from=0 to=$small_end
let run_temp = 27 + (run_sense - 1) / 1m
source $root/benches/temp_return.ngs

* RESULTS
let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
wrdata macro_sweep.txt v(rf_out) psupply v(drive)
setplot $fine_plot
let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
wrdata macro_small.txt v(rf_out) psupply v(drive)
echo 0 $small_end $sweep_end > macro_marks.txt
quit 0
.endc
.end
