jiaseg isolation bench: off-segment gates and device stress at full drive in every setting

.include $ROOT/spice/jiaseg.spice
.include $ROOT/benches/tester.inc
.param trim_vddd=1.2
.include $ROOT/benches/drive.inc

rsource drive rf_in 50
rload rf_out 0 50

* THRESHOLD DEVICE
* A copy of one segment's common-source device, swept alone for the corner's constant-current
* threshold at the quiescent drain voltage of the segments.
vdcc dcc 0 dc 1.6
vgcc gcc 0 dc 0
xcc dcc gcc 0 0 sg13_hv_nmos w=300u l=0.45u ng=40

.control
setcs root = "$ROOT"
save v(rf_out) v(drive) i(vpa) v(vdd) v(vddd) v(temp_sense) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
+ v(logic0) v(logic1) v(logic2) v(logic3) v(logic4) v(logic5) v(logic6)
+ v(logic7) v(logic8) v(logic9) v(logic10) v(logic11) v(logic12) v(logic13)
+ v(xdut.xps.d0) v(xdut.xps.g0) v(xdut.xps.g1) v(xdut.xps.g2) v(xdut.xps.g3) i(vdcc) v(gcc)
+ v(xdut.drain) v(xdut.xdrv.gi0) v(xdut.xdrv.dout) v(xdut.xdrv.vsl)
+ v(xdut.xps.sg0) v(xdut.xps.pw0) v(xdut.gbus)

* TRIM AT 27 C
* option temp is ignored inside a sourced script, so the changes of temperature around the trim
* stand here. The corner's temperature is read first, from the bench resistor.
op
let corner_temp = 27 + (v(temp_sense) - 1) / 1m
set corner_temp = "$&corner_temp"
option temp=27
source $root/benches/trim_hold.ngs
option temp=$corner_temp

* CONSTANT-CURRENT THRESHOLD
* 100 nA times W/L at the quiescent drain voltage of the segments, before the RF transient.
op
let run_temp = 27 + (v(temp_sense) - 1) / 1m
source $root/benches/temp_return.ngs
let iq_held_error = 100 * abs(-i(vpa) / 11m - 1)
echo "iq_held_error_pct = $&iq_held_error"
let drain = v(xdut.xps.d0)
alter vdcc dc = $&drain
dc vgcc 0.2 1.2 2m
let target = -100n * 300 / 0.45
meas dc threshold find v(gcc) when i(vdcc)=$&target
set threshold = "$&threshold"
let threshold_mv = 1000 * threshold
echo "threshold_mv = $&threshold_mv"

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

* FULL DRIVE
* One fixed drive for every corner, the datasheet's maximum input power (max_input_dbm, in
* benches/drive.inc), which lies at or above the four-segment 1 dB compression drive of every
* corner. A small-signal step first gives the reference, so that the bench shows the compression
* it reached and measures nothing short of 1 dB.
set period = 408.1632653e-12
set drive_index = 0
set drive_peak = 0
set drive_time = 0
set drive_cycles = 0
let step_peak = sqrt(400 * 10^((-25 - 30) / 10))
let step_cycles = 69
set fine_cycles = 49
source $root/benches/drive.ngs
let small_output = $small_rms
let small_gain = 10 * log10(small_output^2 / 50) + 30 + 25
set small_gain = "$&small_gain"
let full_drive = max_input_dbm
let step_peak = sqrt(400 * 10^((full_drive - 30) / 10))

* FOUR SEGMENTS
let step_cycles = 150
source $root/benches/drive.ngs
let compression = $small_gain - (step_output_dbm - full_drive)
set compression = "$&compression"
echo "full_drive_dbm = $&full_drive"
echo "full_drive_compression_db = $&compression"
source $root/benches/stress.ngs
set cascode_four = "$&cascode_vds"
set segment_four = "$&segment_vdg"
set driver_four = "$&driver_vgd"
set driver_gs_four = "$&driver_vgs"
set switch_four = "$&switch_vgb"
set gbus_four = "$&gbus_min"
set gate_low_four = "$&driver_gate_low"
set gate_mean_four = "$&driver_gate_mean"

* ONE SEGMENT
* One segment needs a larger bus swing, which settles slowly, so it takes 150 cycles; the gate
* peaks are taken over the last 50 cycles of each setting.
let step_cycles = 150
let segments_on = 1
source $root/benches/segments.ngs
source $root/benches/drive.ngs
let window_start = $drive_time - 50 * $period
meas tran g1 max v(xdut.xps.g1) from=$&window_start to=$drive_time
meas tran g2 max v(xdut.xps.g2) from=$&window_start to=$drive_time
meas tran g3 max v(xdut.xps.g3) from=$&window_start to=$drive_time
let higher = (g1 + g2 + abs(g1 - g2)) / 2
let peak_one = (higher + g3 + abs(higher - g3)) / 2
set peak_one = "$&peak_one"
source $root/benches/stress.ngs
set cascode_one = "$&cascode_vds"
set segment_one = "$&segment_vdg"
set driver_one = "$&driver_vgd"
set driver_gs_one = "$&driver_vgs"
set switch_one = "$&switch_vgb"
set gbus_one = "$&gbus_min"
set gate_low_one = "$&driver_gate_low"
set gate_mean_one = "$&driver_gate_mean"

* TWO SEGMENTS
let step_cycles = 100
let segments_on = 2
source $root/benches/segments.ngs
source $root/benches/drive.ngs
let window_start = $drive_time - 50 * $period
meas tran g2 max v(xdut.xps.g2) from=$&window_start to=$drive_time
meas tran g3 max v(xdut.xps.g3) from=$&window_start to=$drive_time
let peak_two = (g2 + g3 + abs(g2 - g3)) / 2
set peak_two = "$&peak_two"
source $root/benches/stress.ngs
set cascode_two = "$&cascode_vds"
set segment_two = "$&segment_vdg"
set driver_two = "$&driver_vgd"
set driver_gs_two = "$&driver_vgs"
set switch_two = "$&switch_vgb"
set gbus_two = "$&gbus_min"
set gate_low_two = "$&driver_gate_low"
set gate_mean_two = "$&driver_gate_mean"

* RESULTS
* Nothing is printed below 1 dB of compression, since the bench then did not reach full drive.
if $compression ge 1
  let peak_gate = ($peak_one + $peak_two + abs($peak_one - $peak_two)) / 2
  let margin = 1000 * ($threshold - peak_gate)
  let peak_one_mv = 1000 * $peak_one
  let peak_two_mv = 1000 * $peak_two
  echo "peak_off_gate_one_mv = $&peak_one_mv"
  echo "peak_off_gate_two_mv = $&peak_two_mv"
  echo "off_gate_margin_mv = $&margin"
  let cascode_higher = ($cascode_one + $cascode_two + abs($cascode_one - $cascode_two)) / 2
  let cascode_peak = (cascode_higher + $cascode_four + abs(cascode_higher - $cascode_four)) / 2
  let segment_higher = ($segment_one + $segment_two + abs($segment_one - $segment_two)) / 2
  let segment_peak = (segment_higher + $segment_four + abs(segment_higher - $segment_four)) / 2
  echo "cascode_vds_one_v = $cascode_one"
  echo "cascode_vds_two_v = $cascode_two"
  echo "cascode_vds_four_v = $cascode_four"
  echo "segment_vdg_one_v = $segment_one"
  echo "segment_vdg_two_v = $segment_two"
  echo "segment_vdg_four_v = $segment_four"
  echo "cascode_vds_peak_v = $&cascode_peak"
  echo "segment_vdg_peak_v = $&segment_peak"
  let driver_higher = ($driver_one + $driver_two + abs($driver_one - $driver_two)) / 2
  let driver_peak = (driver_higher + $driver_four + abs(driver_higher - $driver_four)) / 2
  let switch_higher = ($switch_one + $switch_two + abs($switch_one - $switch_two)) / 2
  let switch_peak = (switch_higher + $switch_four + abs(switch_higher - $switch_four)) / 2
  let gbus_lower = ($gbus_one + $gbus_two - abs($gbus_one - $gbus_two)) / 2
  let gbus_least = (gbus_lower + $gbus_four - abs(gbus_lower - $gbus_four)) / 2
  echo "driver_vgd_one_v = $driver_one"
  echo "driver_vgd_two_v = $driver_two"
  echo "driver_vgd_four_v = $driver_four"
  echo "switch_vgb_one_v = $switch_one"
  echo "switch_vgb_two_v = $switch_two"
  echo "switch_vgb_four_v = $switch_four"
  echo "gbus_min_one_v = $gbus_one"
  echo "gbus_min_two_v = $gbus_two"
  echo "gbus_min_four_v = $gbus_four"
  echo "driver_gate_low_one_v = $gate_low_one"
  echo "driver_gate_low_two_v = $gate_low_two"
  echo "driver_gate_low_four_v = $gate_low_four"
  echo "driver_gate_mean_one_v = $gate_mean_one"
  echo "driver_gate_mean_two_v = $gate_mean_two"
  echo "driver_gate_mean_four_v = $gate_mean_four"
  echo "driver_vgd_peak_v = $&driver_peak"
  let driver_gs_higher = ($driver_gs_one + $driver_gs_two + abs($driver_gs_one - $driver_gs_two)) / 2
  let driver_gs_peak = (driver_gs_higher + $driver_gs_four + abs(driver_gs_higher - $driver_gs_four)) / 2
  echo "driver_vgs_one_v = $driver_gs_one"
  echo "driver_vgs_two_v = $driver_gs_two"
  echo "driver_vgs_four_v = $driver_gs_four"
  echo "driver_vgs_peak_v = $&driver_gs_peak"
  echo "switch_vgb_peak_v = $&switch_peak"
  echo "gbus_min_v = $&gbus_least"
end
.endc
.end
