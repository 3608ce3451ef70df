jiaseg curves bench: trim at 27 C, then gain and efficiency against drive with four, two and one segments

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
option temp=$corner_temp

* RF INTEGRATION
* Here in the deck's own control section, because ngspice ignores an option in a sourced script
* (benches/drive.ngs gives the choice and the step limits).
if reference_steps eq 1
  option method=trap reltol=1e-4
else
  option method=trap reltol=3e-4
end

set period = 408.1632653e-12

* SETTINGS
* Each setting is a transient of its own, because the stepped source holds forty steps and the
* three sweeps need up to about fifty. The enables are held before the transient starts, and what
* a setting carries into it is kept in variables, since its vectors stay in the old plot. The top
* of each sweep aims at the output that the small-signal gain would give 4 dB over a rough P1dB
* for four and two segments (14 and 11 dBm) and 3 dB over one for one segment (8 dBm).
foreach segments_count 4 2 1
  let segments_on = $segments_count
  if segments_on eq 4
    set setting = four
    set wave_file = curves_four.txt
    set small_file = curves_four_small.txt
    set linear_top = 18
  end
  if segments_on eq 2
    set setting = two
    set wave_file = curves_two.txt
    set small_file = curves_two_small.txt
    set linear_top = 15
  end
  if segments_on eq 1
    set setting = one
    set wave_file = curves_one.txt
    set small_file = curves_one_small.txt
    set linear_top = 11
  end
  foreach link 9 10 11
    let will = (segments_on ge 2) * ($link eq 9) + (segments_on ge 4) * ($link ge 10)
    let held_level = will * corner_vddd
    alter vheld$link pwl = [ 0 $&held_level 1 $&held_level ]
  end
  foreach source_index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    alter vrf$source_index sin = [ 0 0 2.45e9 0 ]
  end
  delete all
  set drive_index = 0
  set drive_peak = 0
  set drive_time = 0
  set drive_cycles = 0

* SMALL SIGNAL
* 20 settling cycles from the start, then 49 cycles at -25 dBm, as in the rf bench.
  let step_peak = sqrt(400 * 10^((-25 - 30) / 10))
  let step_cycles = 69
  set fine_cycles = 49
  source $root/benches/drive.ngs
  let small_output = $small_rms
  let small_gain = 10 * log10(small_output^2 / 50) + 30 + 25
  set small_end = $drive_time

* TOP OF THE SWEEP
* One rise of 150 cycles, then up to three rises of 1 dB until the rough compression reaches
* 2.5 dB, which is about 2 dB of drive past P1dB. The drive stays at or under 14 dBm, 1 dB over
* the maximum input power; the 30 ohm driver's lower gain moved every setting's compression up
* by about 2 dB of drive (p1db attempt 7).
  let level = $linear_top - small_gain
  if level gt 14
    let level = 14
  end
  let count = 0
  while count lt 4
    set sweep_start = $drive_time
    let step_peak = sqrt(400 * 10^((level - 30) / 10))
    let step_cycles = 150
    source $root/benches/drive.ngs
    let compression = small_gain - (step_output_dbm - level)
    echo "curves $setting: $&level dBm in, $&step_output_dbm dBm out, $&compression dB compressed"
    let count = count + 1
    if compression ge 2.5
      break
    end
    if level gt 13
      break
    end
    let level = level + 1
  end

* FALLING STEPS
* Settled steps cost 60 cycles for a fall of up to 0.7 dB and 100 for one of up to 2.5 dB
* (benches/backoff.ngs). The sweep takes six falls of 0.7 dB through compression and then five
* of 2.5 dB, 16.7 dB in all in 860 cycles, where 0.5 dB steps would take 2000.
  let fine_end = level - 4.5
  let coarse_end = level - 17
  let level = level - 0.7
  while level gt fine_end
    let step_peak = sqrt(400 * 10^((level - 30) / 10))
    let step_cycles = 60
    source $root/benches/drive.ngs
    let level = level - 0.7
  end
  let level = level + 0.7 - 2.5
  while level gt coarse_end
    let step_peak = sqrt(400 * 10^((level - 30) / 10))
    let step_cycles = 100
    source $root/benches/drive.ngs
    let level = level - 2.5
  end
  echo "curves $setting: small-signal gain $&small_gain dB, $drive_index steps to $drive_time s"

  let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
  wrdata $wave_file v(rf_out) psupply v(drive)
  setplot $fine_plot
  let psupply = -(v(vdd) * i(vdd) + v(vdd_pa) * i(vpa) + v(vddd) * i(vddd))
  wrdata $small_file v(rf_out) psupply v(drive)
  echo "$setting 0 $small_end $sweep_start $drive_time" >> curves_marks.txt
end
.endc
.end
