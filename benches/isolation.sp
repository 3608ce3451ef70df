jiaseg isolation bench: off-segment gates at full drive against the constant-current threshold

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
xcc dcc gcc 0 0 sg13_hv_nmos w=240u l=0.45u ng=40

.control
setcs root = "$ROOT"
save v(rf_out) v(drive) i(vpa) v(vdd) v(vddd) v(temp_sense) v(trim_done) v(trim_fault)
+ v(code_out0) v(code_out1) v(code_out2) v(code_out3) v(code_out4) v(code_out5) v(code_out6) v(code_out7)
+ v(logic0) v(logic1) v(logic2) v(logic3) v(logic4) v(logic5) v(logic6)
+ v(logic7) v(logic8) v(logic9) v(logic10) v(logic11) v(logic12) v(logic13)
+ v(xdut.xps.d0) v(xdut.xps.g0) v(xdut.xps.g1) v(xdut.xps.g2) v(xdut.xps.g3) i(vdcc) v(gcc)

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
let iq_held_error = 100 * abs(-i(vpa) / 11m - 1)
echo "iq_held_error_pct = $&iq_held_error"
let run_temp = 27 + (v(temp_sense) - 1) / 1m
echo "run_temp_c = $&run_temp"
let drain = v(xdut.xps.d0)
alter vdcc dc = $&drain
dc vgcc 0.2 1.2 2m
let target = -100n * 240 / 0.45
meas dc threshold find v(gcc) when i(vdcc)=$&target
set threshold = "$&threshold"
let threshold_mv = 1000 * threshold
echo "threshold_mv = $&threshold_mv"

set jump_cycles = 100
set fall_cycles = 40
source $root/benches/compression.ngs

* OFF SEGMENTS AT FULL DRIVE
* One segment for 150 cycles, then two for 100, at the drive that compressed four segments by
* 1 dB; the gate peaks are taken over the last 50 cycles. One segment needs a larger bus swing,
* which settles slowly, as in the compression sweep. Without full drive nothing is measured.
if $full_drive_found eq 1
  let step_peak = sqrt(400 * 10^(($full_drive - 30) / 10))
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

  let step_cycles = 100
  let segments_on = 2
  source $root/benches/segments.ngs
  source $root/benches/drive.ngs
  let window_start = $drive_time - 50 * $period
  meas tran g2 max v(xdut.xps.g2) from=$&window_start to=$drive_time
  meas tran g3 max v(xdut.xps.g3) from=$&window_start to=$drive_time
  let peak_two = (g2 + g3 + abs(g2 - g3)) / 2
  set peak_two = "$&peak_two"
end

* MARGIN
if $full_drive_found eq 1
  let peak_gate = ($peak_one + $peak_two + abs($peak_one - $peak_two)) / 2
  let margin = 1000 * ($threshold - peak_gate)
  let peak_one_mv = 1000 * $peak_one
  let peak_two_mv = 1000 * $peak_two
  echo "peak_off_gate_one_mv = $&peak_one_mv"
  echo "peak_off_gate_two_mv = $&peak_two_mv"
  echo "off_gate_margin_mv = $&margin"
end
.endc
.end
