jiaseg rf bench: trim at 27 C, then four-segment compression and the back-off PAE of both settings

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
+ v(xdut.xdrv.gi0) v(xdut.xdrv.dout) v(xdut.xps.sg0) v(xdut.xps.pw0) v(xdut.gbus)
+ v(xdut.drain) v(xdut.xps.d0) v(xdut.xps.vcas) v(xdut.xps.g0)

* TRIM AT 27 C
* option temp is ignored inside a sourced script, so the changes of temperature around the trim
* stand here. The corner's temperature is read first, from the bench resistor.
op
let corner_temp = 27 + (v(temp_sense) - 1) / 1m
set corner_temp = "$&corner_temp"
option temp=27
source $root/benches/trim_hold.ngs
option temp=$corner_temp

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

* SMALL-SIGNAL GAIN BY AC
* The same circuit and operating point, linearised: the transient's small-signal gain must agree
* with it within 0.05 dB (row gain_agreement), a check on the RF steps' integration error.
alter vrf0 acmag=1
ac lin 1 2.45g 2.45g
let ac_gain = 20 * log10(2 * mag(v(rf_out)))
echo "ac_gain_db = $&ac_gain"
echo "$&ac_gain" > rf_ac.txt
alter vrf0 acmag=0

* The reference run holds a 0.5 dB fall 400 cycles.
set jump_cycles = 150
set fall_cycles = 120
if reference_steps eq 1
  set fall_cycles = 400
end
echo "sweep_fall_cycles = $fall_cycles"
source $root/benches/compression.ngs

* QUIESCENT CURRENT WITH THE HELD CODE
meas tran iq_held avg i(vpa) from=0 to=$small_end
meas tran run_sense avg v(temp_sense) from=0 to=$small_end
let run_temp = 27 + (run_sense - 1) / 1m
source $root/benches/temp_return.ngs
let iq_held_error = 100 * abs(-iq_held / 11m - 1)
echo "iq_held_error_pct = $&iq_held_error"

* DEVICE STRESS OVER THE SWEEP, FOR INFORMATION
* Peaks over the whole four-segment sweep, whose top step depends on the corner's gain. The rows
* hold the stress at the datasheet's maximum input power in the isolation bench; these are printed
* under other names so that the two can be compared.
let driver_dg = v(xdut.xdrv.dout) - v(xdut.xdrv.gi0)
let driver_gd = v(xdut.xdrv.gi0) - v(xdut.xdrv.dout)
let switch_gb = v(xdut.xps.sg0) - v(xdut.xps.pw0)
let cascode_ds = v(xdut.drain) - v(xdut.xps.d0)
let cascode_dg = v(xdut.drain) - v(xdut.xps.vcas)
let segment_dg = v(xdut.xps.d0) - v(xdut.xps.g0)
meas tran driver_vdg max driver_dg from=$small_end to=$sweep_end
meas tran driver_vgd max driver_gd from=$small_end to=$sweep_end
meas tran switch_vgb max switch_gb from=$small_end to=$sweep_end
meas tran cascode_vds max cascode_ds from=$small_end to=$sweep_end
meas tran cascode_vdg max cascode_dg from=$small_end to=$sweep_end
meas tran segment_vdg max segment_dg from=$small_end to=$sweep_end
let driver_gate_drain = (driver_vdg + driver_vgd + abs(driver_vdg - driver_vgd)) / 2
echo "sweep_driver_vgd_peak_v = $&driver_gate_drain"
echo "sweep_switch_vgb_peak_v = $&switch_vgb"
echo "sweep_cascode_vds_peak_v = $&cascode_vds"
echo "sweep_cascode_vdg_peak_v = $&cascode_vdg"
echo "sweep_segment_vdg_peak_v = $&segment_vdg"

* BACK-OFF, FOUR SEGMENTS
* The target is the output 9 dB under the rough P1dB.
let target = 9 - small_gain
if $full_drive_found eq 1
  let target = $full_drive + small_gain - 1 - 9
end
let level = target - small_gain + 0.5
source $root/benches/backoff.ngs
set four_backoff_end = $drive_time

* BACK-OFF, TWO SEGMENTS
* Two segments have about 4 dB less gain at tt.
let segments_on = 2
source $root/benches/segments.ngs
let level = target - small_gain + 4.5
source $root/benches/backoff.ngs

* RESULTS
let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
wrdata rf_sweeps.txt v(rf_out) psupply v(drive)
* The small-signal step alone, from its run at fine steps (benches/drive.ngs).
setplot $fine_plot
let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
wrdata rf_small.txt v(rf_out) psupply v(drive)
echo 0 $small_end $sweep_end $four_backoff_end $drive_time > rf_marks.txt
.endc
.end
