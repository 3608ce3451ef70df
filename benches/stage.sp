jiaseg_power_stage bench: off-segment gates of the drawn stage at full drive

.include $ROOT/spice/jiaseg_lmatch.spice

* SUPPLIES AND ENABLES
vpa vdd_pa 0 {vdd}
vdd vdd 0 {vdd}
ven0 s0 0 {vdd}
ven1 s1 0 {vdd}
ven2 s2 0 {vdd}
ven3 s3 0 {vdd}
ven0b s0b 0 0
ven1b s1b 0 0
ven2b s2b 0 0
ven3b s3b 0 0
vsense sense 0 {vdd}
vsenseb sense_enb 0 {vdd}

* STAGE AND LOAD
xdut gbus vg drain vdd_pa vdd 0 s0 s1 s2 s3 s0b s1b s2b s3b sense sense_enb jiaseg_power_stage
xmatch drain rf_out vdd_pa 0 jiaseg_lmatch
rload rf_out 0 50

* GATE BIAS
* A diode-connected fortieth of the four segments at a fortieth of the 11 mA quiescent current.
ibias vdd vg {11m / 40}
xbias vg vg 0 0 sg13_hv_nmos w=24u l=0.45u ng=4
xcbias vg 0 cap_cmim w=115u l=115u

* GATE DRIVE
* Twenty-four stacked sines; each is armed while the run is paused and starts on a whole cycle
* with its step's increment, so the drive changes amplitude without a phase step.
rsource source coupling 40
xcouple coupling gbus cap_cmim w=82u l=82u
vrf0 source stack1 sin(0 0 2.45g 0)
vrf1 stack1 stack2 sin(0 0 2.45g 0)
vrf2 stack2 stack3 sin(0 0 2.45g 0)
vrf3 stack3 stack4 sin(0 0 2.45g 0)
vrf4 stack4 stack5 sin(0 0 2.45g 0)
vrf5 stack5 stack6 sin(0 0 2.45g 0)
vrf6 stack6 stack7 sin(0 0 2.45g 0)
vrf7 stack7 stack8 sin(0 0 2.45g 0)
vrf8 stack8 stack9 sin(0 0 2.45g 0)
vrf9 stack9 stack10 sin(0 0 2.45g 0)
vrf10 stack10 stack11 sin(0 0 2.45g 0)
vrf11 stack11 stack12 sin(0 0 2.45g 0)
vrf12 stack12 stack13 sin(0 0 2.45g 0)
vrf13 stack13 stack14 sin(0 0 2.45g 0)
vrf14 stack14 stack15 sin(0 0 2.45g 0)
vrf15 stack15 stack16 sin(0 0 2.45g 0)
vrf16 stack16 stack17 sin(0 0 2.45g 0)
vrf17 stack17 stack18 sin(0 0 2.45g 0)
vrf18 stack18 stack19 sin(0 0 2.45g 0)
vrf19 stack19 stack20 sin(0 0 2.45g 0)
vrf20 stack20 stack21 sin(0 0 2.45g 0)
vrf21 stack21 stack22 sin(0 0 2.45g 0)
vrf22 stack22 stack23 sin(0 0 2.45g 0)
vrf23 stack23 0 sin(0 0 2.45g 0)

* THRESHOLD DEVICE
* A copy of one segment's common-source device, swept alone at the segments' quiescent drain.
vdcc dcc 0 dc 1.6
vgcc gcc 0 dc 0
xthreshold dcc gcc 0 0 sg13_hv_nmos w=240u l=0.45u ng=40

.control
save v(rf_out) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.d0) v(vdd) i(vdcc) v(gcc)
set period = 408.1632653e-12

* QUIESCENT POINT
op
let supply = v(vdd)
let drain = v(xdut.d0)
set supply = "$&supply"
set quiescent_drain = "$&drain"

* FULL DRIVE
* Source peaks in dB of 1 V. The small-signal step at -26 sets the reference gain; 2 dB steps
* from -6 go up until the gain is 1 dB under it, then 0.5 dB steps from the last uncompressed
* step place the crossing. Each step is measured over its last ten cycles; forty cycles a step
* place the crossing within 0.02 dB of eighty (hand runs at tt), so the steps are settled.
set drive_index = 0
set drive_peak = 0
set drive_time = 0
set level = -26
set cycles = 80
set phase = 1
set found = 0
set small_signal = 0
set previous_level = 0
set previous_gain = 0
set crossing = 0
while $phase lt 3
  * arm the next source and run to the end of its step
  let peak = 10^($level / 20)
  let increment = peak - $drive_peak
  alter vrf$drive_index sin = [ 0 $&increment 2.45e9 $drive_time ]
  let step_end = $drive_time + $cycles * $period
  let next_index = $drive_index + 1
  set drive_peak = "$&peak"
  set drive_time = "$&step_end"
  set drive_index = "$&next_index"
  if $drive_index eq 1
    stop when time = $drive_time
    tran 5p 2u 0 20p
  else
    delete all
    stop when time = $drive_time
    resume
  end
  let window_start = $drive_time - 10 * $period
  meas tran output rms v(rf_out) from=$&window_start to=$drive_time
  let gain = 20 * log10(output) - $level
  echo "step $drive_index: $level dB, gain $&gain dB"

  * the next step
  set cycles = 40
  if $drive_index eq 1
    set small_signal = "$&gain"
    set level = -6
  else
    if gain lt $small_signal - 1
      let share = ($previous_gain - $small_signal + 1) / ($previous_gain - gain)
      let crossing = $previous_level + share * ($level - $previous_level)
      set crossing = "$&crossing"
      set found = 1
      if $phase eq 1
        let fine = $previous_level + 0.5
        set level = "$&fine"
        set cycles = 80
        set found = 0
      end
      let next_phase = $phase + 2
      if $phase eq 1
        let next_phase = 2
      end
      set phase = "$&next_phase"
    else
      set previous_level = $level
      set previous_gain = "$&gain"
      let next_level = $level + 2
      if $phase eq 2
        let next_level = $level + 0.5
      end
      set level = "$&next_level"
      if $level gt 12
        set phase = 3
      end
    end
  end
  if $phase eq 2
    if $level gt $crossing + 2
      set phase = 3
      set found = 1
    end
  end
end
echo "full_drive_found = $found"

if $found eq 1
  let full_drive = $crossing
  echo "full_drive_source_dbv = $&full_drive"

  * OFF-SEGMENT GATES
  * One segment, then two, for 100 cycles each at full drive; peaks over the last 50 cycles.
  foreach run 1 2
    if $run eq 1
      alter ven1 dc = 0
      alter ven1b dc = $supply
      alter ven2 dc = 0
      alter ven2b dc = $supply
      alter ven3 dc = 0
      alter ven3b dc = $supply
    else
      alter ven1 dc = $supply
      alter ven1b dc = 0
    end
    let peak = 10^($crossing / 20)
    let increment = peak - $drive_peak
    alter vrf$drive_index sin = [ 0 $&increment 2.45e9 $drive_time ]
    let step_end = $drive_time + 100 * $period
    let next_index = $drive_index + 1
    set drive_peak = "$&peak"
    set drive_time = "$&step_end"
    set drive_index = "$&next_index"
    delete all
    stop when time = $drive_time
    resume
    let window_start = $drive_time - 50 * $period
    meas tran g2 max v(xdut.g2) from=$&window_start to=$drive_time
    meas tran g3 max v(xdut.g3) from=$&window_start to=$drive_time
    let highest = (g2 + g3 + abs(g2 - g3)) / 2
    if $run eq 1
      meas tran g1 max v(xdut.g1) from=$&window_start to=$drive_time
      let highest = (highest + g1 + abs(highest - g1)) / 2
      set peak_one = "$&highest"
    else
      set peak_two = "$&highest"
    end
  end

  * CONSTANT-CURRENT THRESHOLD
  * 100 nA times W/L at the quiescent drain voltage of the segments.
  delete all
  alter vdcc dc = $quiescent_drain
  dc vgcc 0.2 1.2 2m
  let target = -100n * 240 / 0.45
  meas dc threshold find v(gcc) when i(vdcc)=$&target
  let peak_gate = ($peak_one + $peak_two + abs($peak_one - $peak_two)) / 2
  let margin = 1000 * (threshold - peak_gate)
  let peak_one_mv = 1000 * $peak_one
  let peak_two_mv = 1000 * $peak_two
  let threshold_mv = 1000 * threshold
  echo "peak_off_gate_one_mv = $&peak_one_mv"
  echo "peak_off_gate_two_mv = $&peak_two_mv"
  echo "threshold_mv = $&threshold_mv"
  echo "off_gate_margin_mv = $&margin"
end
.endc
.end
