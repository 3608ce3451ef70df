jiaseg driver bench: the driver into the four-segment stage, small signal and maximum input power

* The whole macro, trimmed at 27 C and 2.5 V as every bench trims it, then held at the corner with
* that code in mission mode with four segments: the driver drives the drawn stage, biased at the
* corner's held quiescent point (code 172 at ss_hot in the CI run of ea9dd4d, against code 128 in
* earlier runs of this bench, which left the stage's gate capacitance and V_G off the product's).

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd=1.2
.include $ROOT/benches/drive.inc

rsource drive rf_in 50
rload rf_out 0 50

.control
setcs root = "$ROOT"
save v(drive) v(xdut.gbus) v(rf_out) v(xdut.xdrv.dout) i(vdd) v(vdd) v(vdd_pa) v(vddd) v(temp_sense)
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
set held_code = "$&code"
option temp=$corner_temp

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

* STEPS
* 40 cycles at -25 dBm, then 150 at the maximum input power, the model bench's first two steps.
set period = 408.1632653e-12
set drive_index = 0
set drive_peak = 0
set drive_time = 0
set drive_cycles = 0
let step_peak = sqrt(400 * 10^((-25 - 30) / 10))
let step_cycles = 40
set fine_cycles = 20
source $root/benches/drive.ngs
let step_peak = sqrt(400 * 10^((max_input_dbm - 30) / 10))
let step_cycles = 150
source $root/benches/drive.ngs

* CONDITIONS, READ FROM THE CIRCUIT OVER THE STEPS
meas tran run_sense avg v(temp_sense) from=0 to=$drive_time
meas tran run_vdd avg v(vdd) from=0 to=$drive_time
let run_temp = 27 + (run_sense - 1) / 1m
source $root/benches/temp_return.ngs
echo "run_vdd_v = $&run_vdd"
echo "held_code = $held_code"

let idriver = -i(vdd)
let vbus = v(xdut.gbus)
let vdout = v(xdut.xdrv.dout)
wrdata driver_steps.txt v(drive) vbus v(rf_out) vdout idriver
* The small-signal step alone, from its run at fine steps (benches/drive.ngs).
setplot $fine_plot
let idriver = -i(vdd)
let vbus = v(xdut.gbus)
let vdout = v(xdut.xdrv.dout)
wrdata driver_small.txt v(drive) vbus v(rf_out) vdout idriver
quit 0
.endc
.end
